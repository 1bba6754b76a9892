# A1 common-mode loop

## What failed

stability at every corner read A1's common-mode loop gain at its sense resistors as about -300 (phase -180 degrees) at 1 Hz, so the stability script printed no a1_cm_pm_deg and the row a1_cm_pm had no figure. The deck's own ngspice measure, which took 180 degrees plus the phase at the crossing, read 80 to 85 degrees and hid this.

## Cause

The triode CMFB is of the right sign. Output common mode up raises the sense current, which lowers CMC, strengthens the first-stage loads, raises the first-stage outputs and weakens the second stage, so the outputs come down.

A second, positive loop closes outside A1 through R1. When the output common mode falls, the summing nodes follow by about 17 %, because G1's own CMFB holds them only loosely against R1. A1's input pair then pulls its tail node down with them. The tail device, a single nfet_01v8 of L = 4 um, loses current with its drain voltage, so the first-stage outputs rise and the outputs fall further. This loop has a gain above 1 at DC, so with the sense broken the rest of the circuit has a right-half-plane pole, and the return ratio at the sense point reads negative.

## Forced-step check

The check is a short operating-point deck of the preamp leaves with the capsule and the bench supplies. It forces 10 uA from each output into its own sense resistor, which lifts each sense node about 10 mV above its output, and reads how far OUTP, SUMP, the sense node and the tail node move. The return ratio is minus the output step over the sense step. It was run at the four corners before and after the fix.

| Corner | Circuit | OUTP, mV | SUMP, mV | sense node, mV | tail node, mV | return ratio | output CM above VCM, mV |
|---|---|---|---|---|---|---|---|
| tt | before | -10.248 | -1.768 | -0.0298 | -1.494 | -343 | 43.1 |
| ss_hot | before | -11.851 | -2.017 | -0.0330 | -1.702 | -359 | 42.9 |
| ss_cold | before | -11.287 | -1.602 | -0.0305 | -1.349 | -370 | 41.9 |
| ff_cold | before | -8.659 | -1.526 | -0.0286 | -1.292 | -302 | 43.9 |
| tt | after | -10.205 | -1.757 | +0.0129 | -1.489 | +791 | 10.5 |
| ss_hot | after | -11.803 | -2.006 | +0.0154 | -1.697 | +766 | 12.3 |
| ss_cold | after | -11.252 | -1.595 | +0.0048 | -1.347 | +2331 | 6.4 |
| ff_cold | after | -8.621 | -1.523 | +0.0091 | -1.292 | +952 | 7.4 |

Before the fix the sense node moved against the injected step. After it, the sense node moves a few microvolts with the step, which is negative feedback, while SUMP and the tail node still move as before. The positive path is not removed but made too weak to matter.

## Fix

A cascode MTC (nfet_01v8, 24 um / 1 um) now sits between the tail node and the tail device, with its gate on VCM. Its source stays at VCM less its own Vgs whatever A1's input common mode does, so the tail current no longer follows the summing nodes. Because A1's input common mode tracks VCM, the cascode's Vds tracks the pair's Vgs. The tail device was widened to 32 um and its reference diode MNT to 8 um, which keeps the ratio of 4 and lowers the tail's Vdsat to fit under the cascode. At tt the tail device has Vds 0.22 V against Vdsat 0.12 V, and the cascode has 0.15 V against 0.08 V. At ss_cold the figures are 0.18 V against 0.09 V and 0.14 V against 0.06 V.

MTC is the last device in the schematic, so the mismatch draws of the other devices, and with them preamp_offset's samples, are unchanged.

## Results

stability, preamp_ac and preamp_offset (20 samples) were run at the four corners before and after the fix. startup was run at tt and ff_cold after it.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| a1_cm_pm_deg, after | 83.16 | 85.06 | 84.02 | 80.66 |
| A1 common-mode loop gain at 1 Hz, after | 794 | | | |
| A1 common-mode unity-gain frequency, MHz, after | 1.51 | 1.17 | 1.73 | 2.09 |
| a1_pm_deg, before | 63.65 | 67.90 | 77.88 | 61.54 |
| a1_pm_deg, after | 63.78 | 68.05 | 78.21 | 61.84 |
| A1 unity-gain frequency, MHz, before | 10.41 | 7.79 | 10.20 | 14.55 |
| A1 unity-gain frequency, MHz, after | 9.81 | 7.38 | 9.26 | 13.50 |
| gain_db, before and after | 14.949 | 14.792 | 15.729 | 15.022 |
| offset_mv sigma, before | 7.05 | 8.17 | 8.15 | 6.00 |
| offset_mv sigma, after | 7.06 | 8.17 | 8.15 | 6.02 |

Before the fix the script found no margin at any corner (low-frequency phase -180 degrees). The OTA rows read the same before and after, within 0.04 degrees. A1's differential unity-gain frequency falls by about 6 % because the tail device now runs at a lower Vds, where channel-length modulation adds less to its current.

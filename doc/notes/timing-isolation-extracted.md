# Isolation on the extracted core

## What failed

With int1_sc, ota, comparator, clkgen and outdrv simulated from their extracted layouts, the CI run of commit 9b77717 gave these isolation figures (schematic figures of the CI run of 0d14e15 in brackets):

| Corner | edge_delay_ns | charge_diff_uv | floor_uv | tran_points_total |
|---|---|---|---|---|
| tt | 9.65 (7.80) | 17.89 (7.88) | 0.46 | 94316 |
| ss_hot | 14.59 (stopped) | 1.09 (stopped) | 0.17 | 92366 |
| ss_cold | no figure (9.77) | no figure (1.74) | no figure | 97824 |
| ff_cold | 6.31 (5.16) | 32.79 (12.29) | 0.04 | 88881 |

The four mismatch samples at tt read 17.8 to 18.6 uV. The charge difference at ff_cold is over its 30 uV limit. At ss_cold the post refused the run, because DOUT made three edges in the cycle after 1194 ns, where it must make one.

## Cause

Not found. The driver's delay grew by about 2 ns at every corner, so its edge lands later in the sampling phase. The charge difference doubled at tt and nearly tripled at ff_cold, while the two sides of int1_sc and of the OTA carry unequal route capacitance (8.8 fF from OUTP to TP against 12.3 fF from OUTN to TN in int1_sc, and 9.4 fF on OUTP against 6.6 fF on OUTN in the OTA). Rail bounce that meets unequal capacitance on the two sides becomes a differential charge, which is what the row measures. The extra DOUT edges at ss_cold have not been read from the waveforms.

## Three DOUT edges at ss_cold

The ss_cold waveforms show one slow DOUT rise of about 10 ns into the 20 pF board load, on which the die node rings at about 2.5 GHz with 5 to 10 mV. That is the DOUT pad's own 2 nH against its 2 pF, with the output PMOS in saturation as a high-impedance source, so the ring is hardly damped. Where the ramp crosses the middle of the supply the ring took it across three times within 0.3 ns. The board side of the pad is smooth.

The post script now counts an edge of DOUT only when the node passes from one side of a band of 5% of the supply about the middle to the other, and it times the edge at its first crossing of the middle. A wiggle inside the band counts once, and a runt that crosses the band and back still counts as two edges; both cases are in its tests. With that count, `signoff sim signoff/mic_frontend.toml isolation --corner ss_cold` on commit 9aa7801 read edge_delay_ns 12.73, settle margin 371 ns, charge difference 2.02 uV and floor 0.15 uV, and 1.83 to 3.22 uV over the four mismatch samples.

## Charge difference at ff_cold

The routes of int1_sc and of the OTA were then mirrored (see the int1_sc and OTA layout notes, section Mirrored routes). Each change alone made the figure at ff_cold worse or left it: 35.39 uV with int1_sc mirrored and 33.15 uV with the OTA mirrored, against 32.79 uV before, and 35.88 uV with int1_sc, the OTA and the comparator all mirrored (`signoff sim signoff/mic_frontend.toml isolation --corner ff_cold --samples 0`). Unequal route capacitance is therefore not the cause.

A copy of the ff_cold run (OTA mirrored, int1_sc not yet) saved both plates of Cs1, the summing nodes, the outputs and the phases of the toggling and the quiet run. In it PH1E falls at 796.75 ns, PH1 1 ns later, and PH2 rises at 803.6 ns, while the DOUT edge comes at 803.1 ns, so at ff_cold the driver switches exactly as PH2 closes. During the edge the summing nodes differ by 1.2 mV between the runs and recover within 100 ns. The difference of int1's output after one cycle was -1.1 uV for the falling edge at 803 ns and -16.7 uV for the rising edge at 1194 ns, with the DAC in the other state. The output common mode of int1 differs between the runs by 26 to 61 uV and carries over from cycle to cycle, which points at the OTA's switched-capacitor common-mode feedback, whose capacitors keep a disturbance for several cycles, converted to a differential error by what is left unequal between the halves.

### Wider non-overlap gap

To test whether the coincidence with the rise of PH2 sets the figure, a copy of the ff_cold isolation run (commit 7b82907) had both gap capacitors of the extracted clkgen enlarged from 10 by 10 um to 14 by 14 um, which moves PH2E and PH2 about twice as far behind the fall of PH1, while the driver's edge stays 6.31 ns after the fall of PH1E. The charge difference read 33.49 uV against 35.88 uV for the unchanged copy run beside it, with floors of 0.07 and 0.19 uV. Moving PH2 away from the driver's edge therefore removes less than a tenth of the difference, and the clkgen was left as drawn.

### Slower driver edge

A second copy of the same run had two of the four fingers of each device of the driver's gate inverter (the inv_4 that drives the 64 and 32 um output devices) removed from the extracted outdrv, which halves the gate drive and slows the DOUT edge. The driver's edge moved to 6.56 ns after the fall of PH1E, and the charge difference read 35.65 uV against 35.88 uV, with a floor of 0.16 uV. The edge rate, and with it the size of the bounce, is therefore not what sets the figure either. What is left to read is the coupling that depends on DOUT's level rather than on its edge, and the OTA's common-mode feedback over several cycles.

## Fix

Open for the charge difference at ff_cold, which stays in the pending list. The next steps are to read the OTA's common-mode feedback capacitors in the two runs, and to move the driver's edge away from the rise of PH2 at ff_cold within the delay window.

# Modulator integrators

The modulator is a second-order, single-bit loop of two delaying switched-capacitor integrators. Both integrators sample in PH1 and transfer in PH2, so the first integrator's output is held while the second samples it. The comparator decides on the second integrator early in PH1, and clkgen turns its bit into the DAC gates DP and DN for the next PH2. The level is written by hand in spice/modulator.spice and contains the leaf cells ota (twice), int1_sc, int2_sc, comparator and clkgen, with estimated wire loads on the phase lines, the summing nodes, the integrator outputs and the reference rails.

## Integrators

Each side of int1_sc samples its input on Cs1 in PH1 with the bottom plate at VCMI. The bottom-plate switch opens on PH1E, before the top-plate gate opens on PH1, so the sampled charge does not depend on the signal. In PH2 the top plate goes to VREFP or VREFN, chosen by DP and DN, and the bottom plate goes to the summing node. Each side therefore moves Cs1 (Vin - Vdac) onto its own Ci1, and the output on that side rises by (Cs1/Ci1)(Vin - Vdac). When Y = 1 the P side takes VREFP, so a positive input drives Y towards 1 and the DAC subtracts it. The full scale is 0.400 V differential peak.

The resonator capacitor Cr samples the second integrator's output in PH1 against VCMI. In PH2 its top plate returns to VCM and its bottom plate dumps into the opposite summing node of int1, which makes the feedback negative. With int2 at a quarter scale this places the two noise-transfer zeros near 10 kHz.

int2_sc is the same circuit without Cr and with a quarter of the gain. Only the sign of its output is used, so its swing stays small.

| Quantity | int1_sc | int2_sc |
|---|---|---|
| Cs per side | 1 pF, 4 units | 0.25 pF, 1 unit |
| Ci per side | 2 pF, 8 units | 1 pF, 4 units |
| Gain Cs/Ci | 0.5 | 0.25 |
| Cr per side | 5.0 fF (1.4 um square MIM), 2.5e-3 of Ci1 | none |
| Unit capacitor | cap_mim_m3_1, 11 um square, 250 fF | same |
| Top-plate gates | lvt transmission gates, NMOS 1/0.15 um, PMOS 2/0.35 um | same |
| Bottom-plate switches | nfet_01v8 2/0.15 um | same |

### Ports

| Port | int1_sc | int2_sc |
|---|---|---|
| VDD, VSS | supply | supply |
| VINP, VINN | input, from the preamplifier | input, from int1's outputs |
| SUMP, SUMN | summing nodes, to the OTA's inputs (SUMP to INN, SUMN to INP) | same |
| OUTP, OUTN | OTA outputs, the far plates of Ci | same |
| VCM | top-plate level of Cr in PH2 | not present |
| VCMI, VREFP, VREFN | references | references |
| RESP, RESN | int2's outputs for Cr | not present |
| PH1, PH1B, PH1E, PH2, PH2B, DP, DPB, DN, DNB | phases from clkgen | same |

## OTA

The ota cell is a folded cascode with an lvt PMOS input pair at VCMI = 0.45 V and its output common mode at VCM = 0.90 V. A 5 uA bias current enters a diode-connected NMOS at IB, and the cell draws about 57 uA from VDD with it. The tail carries 20 uA, and each output branch 9 uA. The NMOS sinks carry the output branch and half the tail and are the CMFB's control devices.

The switched-capacitor CMFB has a sense capacitor (103 fF) from each sense input to the sink gates (CMC) and a refresh capacitor (54 fF) on each side. In PH2 each refresh capacitor is charged between VCM and VBN, the gate voltage of a quarter-size replica of a sink. In PH1 it is placed across its sense capacitor. In the steady state CMC sits at the output common mode plus VBN - VCM. The sense inputs SENSEP and SENSEN are separate ports, so that a testbench can break the common-mode loop. spice/modulator.spice ties them to the OTA's own outputs.

The PMOS cascode bias is a single diode (MPC) chosen so that the top sources sit at 0.15 to 0.22 V over the corners. At 1.62 V this leaves the PMOS stack enough room for an output of 1.25 V (0.35 V a side). The NMOS cascode bias (MNC) puts the folding nodes near 0.25 V.

| Port | Use |
|---|---|
| VDD, VSS | supply |
| INP, INN | inputs; OUTP - OUTN follows INP - INN |
| OUTP, OUTN | outputs |
| SENSEP, SENSEN | CMFB sense inputs, tied to OUTP and OUTN in use |
| VCM | output common-mode reference |
| IB | 5 uA bias input |
| PH1, PH1B, PH2, PH2B | CMFB switch phases |

## Verification

benches/stability_ota.sp freezes two copies of both integrators, one in each phase, with their real capacitors and switches, the next stage's sampling capacitor and an estimate of the comparator's input. It measures each OTA's loop gain by voltage and current injection (Middlebrook's double injection). The differential probe sits at the OTA outputs and the common-mode probe at the sense inputs. The deck writes loop_ota1_dm_ph1.txt and the seven other files for the stability post, and prints the worst phase margin of each loop. In a frozen phase the summing nodes and CMC have no DC path, so the deck ties them through 1 Gohm to the levels that the clocked circuit settles to. A third, lone OTA held at a set output by an ideal high-gain loop gives the DC gain, the supply current and the least Vds - Vdsat over the core transistors at the centre and at 0.35 V a side.

benches/modulator_check.sp runs spice/modulator.spice with the real clkgen and comparator for 100 cycles from a DC input of 0.1 V behind 500 ohm a side, and prints the bit density against (1 + Vin/0.4)/2 and both integrators' peaks a side. It is a design check and carries no limit.

## Results

Schematic, stability_ota, one run per corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ota1_pm_deg | 96.5 | 107.7 | 109.2 | 91.0 |
| ota1_cm_pm_deg | 99.2 | 116.8 | 98.4 | 91.8 |
| ota2_pm_deg | 90.5 | 86.7 | 84.4 | 87.1 |
| ota2_cm_pm_deg | 73.8 | 76.0 | 76.4 | 72.5 |
| ota1 differential crossover in PH2, MHz | 18.4 | 17.4 | 25.1 | 22.3 |
| ota_gain_db (centre) | 63.2 | 62.8 | 64.6 | 63.1 |
| ota_gain_swing_db (0.35 V a side) | 62.4 | 61.0 | 63.9 | 62.7 |
| ota_headroom_mv | 104 | 59 | 72 | 90 |
| ota_idd_ua (with IB) | 57.4 | 57.4 | 53.9 | 57.1 |

The feedback factor of int1 in PH2 is about 0.62, so the 25 MHz crossover at ss_cold is an OTA gain-bandwidth of about 40 MHz under that load.

Schematic, modulator_check (real clkgen and comparator, 0.1 V differential DC input, bits and peaks over cycles 20 to 100), one run per corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit_density (expected 0.625) | 0.625 | 0.625 | 0.6125 | 0.625 |
| int1_peak_mv, a side | 286 | 275 | 261 | 271 |
| int2_peak_mv, a side | 107 | 98 | 88 | 115 |
| int1_cm_v | 0.899 | 0.895 | 0.882 | 0.905 |
| int2_cm_v | 0.898 | 0.895 | 0.888 | 0.903 |
| idd_ua, modulator with both bias inputs | 119.8 | 131.6 | 112.6 | 119.7 |

Over 80 bits the density resolves 0.0125, so the ss_cold reading is one bit from the expected value.

## Start-up

In a frozen phase the CMC node of each OTA has no DC path, so the operating point at the start of a transient can leave both OTAs' outputs at the supply. The SC CMFB pulls them back once the clock runs. In modulator_check this takes about eight cycles, which is why the first 20 cycles are left out of its figures.

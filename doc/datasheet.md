# Microphone front end for SKY130: datasheet

The IP is the microphone input of a microcontroller on SKY130. It takes an electret capsule on one pin (MIC) and gives a 1-bit stream at 2.56 MHz on DOUT, which a sinc3 decimator by 64 turns into 19-bit words at 40 kHz. A gm-opamp-RC preamplifier gives 15 dB of gain, a second-order single-bit switched-capacitor delta-sigma modulator with a small resonator converts its output at an oversampling ratio of 64 for a 20 kHz band, and a delayed driver puts each bit on the pad at least 4 ns after the falling sampling edge. Analog and digital share one 1.8 V pad pair, so the driver's bounce must die out before the next sample (time-domain noise isolation). The clock, the references and the bias currents come from the microcontroller.

```
 capsule          MIC                 VINP/VINN                                              Y
 2.5p series ----+--[G1 gm]==[A1 + R1||C1]===[int1: Cs1, Ci1, OTA]===[int2: Cs2, Ci2, OTA]==+==[comparator]==+
 2.5p shunt      |  clamp diodes,               ^   ^                ^                      |                 |
                    INIT switches                |   +-- Cr <---------+----------------------+                 |
                                                 +-- DAC: VREFP/VREFN by DP = PH2 & Y, DN = PH2 & !Y -----------+
 CLK --[clkgen: PH1 PH1E PH2 PH2E CMP DP DN]            Y, PH1E --[outdrv: inverter delay, flop, pad driver]-- DOUT
```

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one pad pair for analog and digital |
| MIC | analog in | 0 V DC | capsule node, DC set by zero-biased clamp diodes |
| CLK | digital in | 2.56 MHz | high in PH1 |
| DOUT | digital out | 1-bit stream | a 1 means the input was above the DAC level |
| VCM, VCMI | reference | 0.90 V, 0.45 V | output and OTA input common mode |
| VREFP, VREFN | reference | 1.10 V, 0.70 V | DAC levels, full scale 0.400 V differential peak |
| IB_G1, IB_A1, IB_OTA1 | bias in | 5 uA each | into a diode-connected NMOS |
| IB_OTA2 | bias in | 2 uA | into a diode-connected NMOS, which runs the second integrator's OTA at about 34 uA on the same leaf as OTA1 |
| INIT | digital in | high at power-up | holds both preamp inputs at VSS until the preamp's bias has settled |

The decimator (rtl/decimator.sv) has its own ports: clk (the bit clock), reset (synchronous, high), din (the bit), dout (19-bit two's complement word) and dout_valid (high for one cycle in 64).

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V, one pad pair with 2 nH and 2 pF per pad |
| Temperature | -40 to 85 C |
| Clock | 2.56 MHz, 50% duty, from a 50 ohm source through its pad |
| Capsule | 2.5 pF in series with the source, 2.5 pF shunt |
| DOUT load | 2 nH, 2 pF pad and 20 pF on the board |
| References | fixed across supply, each through 200 ohm |
| Full scale | 0.400 V differential peak at the modulator input, 100 mVpp at MIC is -3.05 dBFS |

## Using the IP

Assert INIT while the supply comes up and release it about 10 us after VDD is stable, before the signal matters: the preamp's bias is within 3% of its value 0.85 us after the supply ramp at tt and 1.7 us at ss_hot, and the release leaves the two inputs with the INIT switches' charge, about 1.3 mV apart at tt (the preamp alone; note "INIT settling of REF at ss_hot"). Start CLK any time after the supply is up. The loop settles within a few cycles of its first clock.

Sample DOUT on the rising edge of CLK. Each bit leaves the driver 4 to 15 ns after the falling edge of the internal sampling phase PH1E, which falls a few nanoseconds after CLK falls, so the bit is stable for most of the following half period. Feed DOUT to the decimator's din with the same clock. Divide a word by 2^18 to get the input in units of full scale. The decimator adds 94.5 bit periods of group delay and three more for its registers, and its first three words after reset are partial sums.

## Performance

Each figure below names its source: the real-number model, the schematic, the extracted layout of the drawn core (int1_sc, ota, comparator, clkgen and outdrv) with the rest from its schematic, or the decimator's RTL and routed netlist. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). A row marked pending is not met, or gave no figure at some corner, and signoff/pending gives its reason and best figure.

The table is written by doc/results_table.py from spec/values.csv of the CI run of commit d9c39e1 (`.ci/run` on a clean clone, 39 minutes, SIGNOFF OPEN). The rows a1_pm_crossings, a1_cm_pm_crossings and preamp_gain_fast_hot take the crossings of supply and temperature that the four corners leave out, in the Other runs column, where "ff_cold temp=85 vdd=1.98" means fast transistors with low R and C at 85 C and 1.98 V. Its converter runs the model beside its transient, so model_agreement holds the model's level against the transistors' at every corner (note "Model agreement with the transistors").

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Other runs | Source | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| conversion_typical | -0.5 to 0.5 dB | -0.0187 |  |  |  |  | extracted core, schematic preamp | schematic | met |
| conversion | -0.5 to 0.5 dB | -0.0187 | -0.018 | -0.0127 | -0.0145 |  | extracted core, schematic preamp | schematic | met |
| supply_current | at most 550 uA | 541.5 |  |  |  |  | extracted core, schematic preamp | schematic | met |
| startup | at most 100 mV | 11.81 | 9.286 | 37.06 | 12.46 |  | extracted core, schematic preamp | schematic | met |
| isolation_delay | at least 4 ns | 9.249 | 14.05 | 12.26 | 6.049 |  | extracted core, schematic preamp | schematic | met |
| isolation_settle | at least 0 ns | 376.4 | 371.3 | 372.1 | 380 |  | extracted core, schematic preamp | schematic | met |
| isolation_charge | at most 30 uV | 3.21 | 1.641 | 1.119 | 5.863 |  | extracted core, schematic preamp | schematic | met |
| isolation_mismatch | at most 30 uV |  |  |  |  | tt sample 1: 2.939; tt sample 2: 3.274; tt sample 3: 3.188; tt sample 4: 2.532 | extracted core, schematic preamp | schematic | met |
| preamp_noise | at most 5 uVrms | 3.503 | 4.984 |  |  |  | schematic, extracted int1_sc load | schematic | met |
| preamp_gain | 14 to 16 dB | 15.03 | 14.97 | 15.5 | 15.1 |  | schematic, extracted int1_sc load | schematic | met |
| preamp_thd | at most -74 dBc | -62.88 | -49.08 | -50.73 | -54.3 |  | schematic | schematic | pending |
| a1_pm | at least 55 deg | 74.67 | 80.41 | 91.46 | 70.82 |  | schematic A1, extracted OTA | schematic | met |
| a1_cm_pm | at least 55 deg | 90.17 | 92.13 | 91.13 | 84.08 |  | schematic A1, extracted OTA | schematic | met |
| ota1_pm | at least 55 deg | 88.79 | 93.94 | 92.13 | 83.93 |  | schematic A1, extracted OTA | schematic | met |
| ota1_cm_pm | at least 55 deg | 87.97 | 88.18 | 94.73 | 88.28 |  | schematic A1, extracted OTA | schematic | met |
| ota2_pm | at least 55 deg | 85.63 | 91.4 | 93.27 | 79.28 |  | schematic A1, extracted OTA | schematic | met |
| ota2_cm_pm | at least 55 deg | 86.38 | 87.04 | 89.02 | 86.12 |  | schematic A1, extracted OTA | schematic | met |
| model_sndr | at least 70 dB | 67.88 | 59.21 | 60.77 | 61.78 |  | model | schematic | pending |
| model_agreement | -0.3 to 0.3 dB | 0.01494 | 0.002819 | -0.01745 | 0.01488 |  | model against extracted core, schematic preamp | schematic | met |
| supply_rejection | at least 60 dB | 51.9 | 50.37 | 53.97 | 53.84 |  | model | schematic | not met (stretch) |
| decimator_bench | at most 0 | 0 |  |  |  |  | RTL in Icarus | configured | met |
| decimator_bench_length | at least 1000 | 2211 |  |  |  |  | RTL in Icarus | configured | met |
| decimator_reset | at most 0 | 0 |  |  |  |  | RTL in Icarus | configured | met |
| decimator_routed | at most 0 | 0 |  |  |  |  | routed netlist | configured | met |
| decimator_setup | at least 0 ns | 146.9 |  |  |  |  | routed netlist | configured | met |
| decimator_hold | at least 0 ns | 0.0911 |  |  |  |  | routed netlist | configured | met |
| preamp_offset | -30 to 30 mV | -13.37, 11.12 | -14.83, 12.07 | -14.99, 12.59 | -11.91, 10.13 |  | schematic | schematic | met |
| startup_preamp_offset | -30 to 30 mV | -7.093 | 2.064 | -5.991 | -8.525 |  | extracted core, schematic preamp | schematic | met |
| preamp_input_drift | -0.5 to 0.5 V/s | -0.01091 | 0.05103 | -0.009119 | -0.0479 |  | schematic | schematic | met |
| g1_headroom | at least 50 mV | 91.14 | 55.46 | 92.15 | 136.7 |  | schematic | schematic | met |
| g1_third_order | at most -76 dBc | -65.64 | -60.37 | -77.62 | -69.88 |  | schematic | schematic | pending |
| preamp_supply_path_mic | at most -40 dB | -63.35 | -62 | -66.12 | -64.74 |  | schematic, extracted int1_sc load | schematic | met |
| preamp_supply_path_ref | at most -40 dB | -73.05 | -72.53 | -76.66 | -73.55 |  | schematic, extracted int1_sc load | schematic | met |
| resistor_noise | 0.95 to 1.05 | 1 | 1 | 1 | 1 |  | schematic | configured | met |
| preamp_gain_fast_hot | 14 to 16 dB |  |  |  |  | ff_cold temp=85 vdd=1.62: 13.66; ff_cold temp=85 vdd=1.98: 13.63 | schematic, extracted int1_sc load | schematic | pending |
| a1_pm_crossings | at least 55 deg |  |  |  |  | tt temp=-40 vdd=1.62: 82.24; tt temp=-40 vdd=1.98: 80.27; tt temp=85 vdd=1.62: 72.72; tt temp=85 vdd=1.98: 71.78; ss_hot temp=-40 vdd=1.62: 91.46; ss_hot temp=-40 vdd=1.98: 88.24; ss_hot temp=85 vdd=1.62: 80.41; ss_hot temp=85 vdd=1.98: 79.14; ff_cold temp=-40 vdd=1.62: 72.04; ff_cold temp=-40 vdd=1.98: 70.82; ff_cold temp=85 vdd=1.62: 64.12; ff_cold temp=85 vdd=1.98: 63.48 | schematic A1, extracted OTA | schematic | met |
| a1_cm_pm_crossings | at least 55 deg |  |  |  |  | tt temp=-40 vdd=1.62: 88.21; tt temp=-40 vdd=1.98: 87.41; tt temp=85 vdd=1.62: 90.94; tt temp=85 vdd=1.98: 90.73; ss_hot temp=-40 vdd=1.62: 91.13; ss_hot temp=-40 vdd=1.98: 90.34; ss_hot temp=85 vdd=1.62: 92.13; ss_hot temp=85 vdd=1.98: 92.26; ff_cold temp=-40 vdd=1.62: 84.82; ff_cold temp=-40 vdd=1.98: 84.08; ff_cold temp=85 vdd=1.62: 88.56; ff_cold temp=85 vdd=1.98: 88.26 | schematic A1, extracted OTA | schematic | met |
| comparator_decisions | at most 0 | 0 | 0 | 0 | 0 |  | extracted | schematic | met |
| comparator_decide | at most 20 ns | 6.288 | 8.283 | 7.106 | 4.766 |  | extracted | schematic | met |
| converter_decisions | at most 0 | 0 | 0 | 0 | 0 |  | extracted core, schematic preamp | schematic | met |
| int1_vin_gain | 0.475 to 0.525 | 0.4993 | 0.4992 | 0.4992 | 0.4995 |  | extracted core, schematic preamp | schematic | met |
| int1_dac_gain | -0.21 to -0.19 | -0.1999 | -0.1998 | -0.1998 | -0.1999 |  | extracted core, schematic preamp | schematic | met |
| int1_resonator_gain | -0.002625 to -0.002375 | -0.003595 | -0.003469 | -0.00288 | -0.003057 |  | extracted core, schematic preamp | schematic | pending |
| int2_int1_gain | 0.2375 to 0.2625 | 0.2495 | 0.2497 | 0.2494 | 0.2495 |  | extracted core, schematic preamp | schematic | met |
| int2_dac_gain | -0.1155 to -0.1045 | -0.11 | -0.1099 | -0.1098 | -0.11 |  | extracted core, schematic preamp | schematic | met |
| converter_lag | 0 to 4 cycles | 3.174 | 3.179 | 3.157 | 3.175 |  | extracted core, schematic preamp | schematic | met |
| isolation_floor | at most 3 uV | 0.001334 | 0.01469 | 0.05833 | 0.03227 |  | extracted core, schematic preamp | schematic | met |
| isolation_scale | 27 to 33 uV |  |  |  |  | tt inject_charge=6e-17: 28.68 | extracted core, schematic preamp | schematic | met |
| outdrv_delay_early | at least 4 ns | 9.278 | 14.13 | 12.36 | 6.053 |  | extracted | schematic | met |
| outdrv_delay_late | at most 15 ns | 9.616 | 14.44 | 13.39 | 6.385 |  | extracted | schematic | met |
| model_sqnr_m6 | at least 73 dB | 73.8 | 73.61 | 73.43 | 73.99 |  | model | schematic | met |
| model_sqnr_m4 | at least 73 dB | 74.66 | 74.98 | 74.35 | 74.62 |  | model | schematic | met |
| model_sqnr_m3 | at least 73 dB | 75.3 | 75.68 | 76.01 | 75.24 |  | model | schematic | met |
| startup_cost | at most 26500 | 17260 | 17233 | 16671 | 19860 |  | extracted core, schematic preamp | schematic | met |
| converter_cost | at most 426000 | 341317 | 328173 | 345460 | 331885 |  | extracted core, schematic preamp | schematic | met |
| preamp_thd_cost | at most 420000 | 296784 | 287167 | 274545 | 302836 |  | schematic | schematic | met |
| comparator_check_cost | at most 165000 | 132586 | 118473 | 124479 | 144255 |  | extracted | schematic | met |
| isolation_cost | at most 117000 | 62298 | 62345 | 66114 | 58833 |  | extracted core, schematic preamp | schematic | met |

## Plots

### Preamplifier

Gain from MIC to the preamp's differential output, and the noise density referred to MIC with and without the clamp diodes' junction noise (the preamp_noise bench at tt in the CI run of commit 9898233, drawn by doc/plot_preamp.py from the deck's curve file). The dashed lines are the gain window of 14 to 16 dB.

![Preamp gain and noise density](preamp_response.png)

### Converter

The two integrators' differential outputs and the bit over twelve cycles of the whole-circuit run at tt, on the extracted core (the converter bench of the CI run of commit 9898233, drawn by doc/plot_converter.py from its wave file). Y is the comparator's output inside the IP, DOUT the board side of the pad, one half cycle later.

![Integrators and bitstream](converter_waves.png)

### Model

SNDR in 20 kHz against the input level, and the output spectrum at the level of the peak, from the real-number model at ss_hot with every parameter from the block runs at that corner (the model bench of the CI run of commit 9898233, drawn by doc/plot_model.py from the bench's bit files). The peak is 59.4 dB at -15 dBFS, where the preamp's distortion sets the in-band floor.

![Model SNDR and spectrum at ss_hot](model_ss_hot.png)

The model bench splits the in-band noise at the level of the peak SNDR into the lines of the noise budget, each from a run with that source alone (note "Model noise shares"). The figures below are from the model bench of the CI run of commit 9898233, in uV rms in 20 kHz at the modulator input. The first integrator's noise in the model is sized from a .noise run in PH2 and kT/C, an estimate because ngspice has no periodic noise analysis.

| Source | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Quantization | 33 | 29.0 | 25.0 | 24.9 | 27.4 |
| Preamp noise | 22 | 19.8 | 22.5 | 19.1 | 16.4 |
| First integrator, sampled noise | 18 | 13.8 | 13.7 | 10.3 | 12.6 |
| Preamp distortion | 16 | 26.5 | 42.0 | 34.4 | 47.0 |
| Second integrator | 8 | 3.5 | 3.4 | 3.0 | 3.1 |
| Peak SNDR, dB | 71 | 67.60 | 59.38 | 60.30 | 61.79 |

The preamp's distortion is the only share over its budget line, and the largest at every corner but tt, where quantization is just above it. It sets the peak level, so the peak SNDR misses the specification's 70 dB at every corner. The long transistor record at tt, which the model's SNDR at tt is to be set beside, has not been run (see the section below and the pending list).

### Long record at tt

The specification's SNDR is to be shown on a transistor record of 4096 bits or more beside the model on the same stimulus (note "Long transistor record"). The model side, from `make long`'s model_long bench on commit 4775419 (block runs at tt, a 10 kHz tone at 100 mVpp on MIC, -3.07 dBFS, the last 4096 of 4400 bits, Hann window):

| Figure | Model, mean of 8 seeds | Lowest | Highest |
|---|---|---|---|
| SNDR in 20 kHz, dB | 71.19 | 64.92 | 74.72 |
| SNDR from 1.25 kHz (bin 2) to 20 kHz, dB | 73.66 | 71.70 | 76.19 |
| SNDR with every noise term off, dB | 74.68 | | |

The transistor record beside it has not finished: at about 770 accepted time points a cycle it needs about six hours at tt on an idle machine, and three starts of `make long` ended before a record of 2048 bits, the last at 400 cycles on commit a4c6179 (note "Long transistor record", section The transistor record, and the pending list, converter_long). A single record at this coherent tone scatters by several decibels even for the ideal loop (64.7 to 78.4 dB over 16 phases of the tone), so a transistor record is to be read against the model's spread, not its mean alone.

### Schematics

The leaf cells, rendered from their xschem schematics by doc/schematic_png.py (`make schematics`). G1's bias, common-mode and clamp groups are still joined by labels.

| Cell | Picture |
|---|---|
| comparator | ![comparator](schematic_comparator.png) |
| prefb | ![prefb](schematic_prefb.png) |
| decap | ![decap](schematic_decap.png) |
| outdrv | ![outdrv](schematic_outdrv.png) |
| int2_sc | ![int2_sc](schematic_int2_sc.png) |
| ota | ![ota](schematic_ota.png) |
| int1_sc | ![int1_sc](schematic_int1_sc.png) |
| a1 | ![a1](schematic_a1.png) |
| clkgen | ![clkgen](schematic_clkgen.png) |
| g1 | ![g1](schematic_g1.png) |

### Layout

The drawn core cells, rendered from the GDS that `make layout` writes by doc/layout_png.py (`make pictures`).

| Cell | Picture |
|---|---|
| int1_sc | ![int1_sc](layout_int1_sc.png) |
| ota | ![ota](layout_ota.png) |
| comparator | ![comparator](layout_comparator.png) |
| clkgen | ![clkgen](layout_clkgen.png) |
| outdrv | ![outdrv](layout_outdrv.png) |

## Limitations

The pending list holds what is not met. In short:

- The preamp misses its THD at every corner (-62.9 dBc at tt, -49.1 dBc at ss_hot, against -74 dBc). At ss_hot G1's window is about 50 mV short of a linear peak, at tt the folding node's swing sets HD3, and at the cold corners the pair's gate-to-well capacitance sets HD2 on the capsule divider. Through the model this limits the peak SNDR to 59.2 to 67.9 dB against 70 dB.
- The preamp meets its noise row with little margin (4.98 uVrms at ss_hot against 5), and it misses the plan's own lines of 3.0 uV for the amplifier and 2.6 uV for the junctions.
- The supply rejection in the model is about 50 to 54 dB against the stretch goal of 60 dB.
- The noiseless model at -6 dBFS meets its 73 dB by 0.43 dB at ss_cold (73.43 dB in the CI run of d9c39e1), on a single tone inside the loop's scatter of about 1 dB; the mean of three tones at that level in model/loop.py is 72.6 to 72.9 dB (note "Real-number model", section The -6 dBFS row on a single tone).
- The resonator coefficient reads 8 to 47% above design on the extracted core (-2.69e-3 to -3.66e-3 against -2.5e-3) in the converter's fit, which cannot tell Cr from int1's own leak (note "MIM extraction"). Those runs had Cr as one 2.08 um MIM, which moves about 7% each way against Ci1's 11 um units over the kit's capacitor corners. Cr is now a T-network of Ci1's own unit, one unit from int2's sample to a middle node, one from the middle node to the summing node and 23 from the middle node to VCMI. In int1_sc alone, with an ideal amplifier (bench int1_resonator), it reads -2.480e-3 to -2.484e-3 at the four corners on the extracted layout (note "Cr against Ci1 over the corners"). In the CI run of commit ad6d17b, the first with it, the converter finished only at ff_cold, where its fit reads -3.558e-3, and the noiseless model at -6 dBFS read 72.87 dB at ss_cold against 73 dB, a level at which the loop's difference equation itself scatters by about 1 dB either side of 73 dB.
- At the slow corners the converter has made one or two decisions in 256 against the sign of int2, each with int2 within about 2 mV of zero at the strobe; an earlier trace put such misses on the simulator's time step across the comparator's regeneration, and no step control has yet been shown converged.
- With fast transistors at 85 C the preamp's gain is 13.66 dB at 1.62 V (the ff_hot_lv crossing) and 13.63 dB at 1.98 V, under the 14 dB of its row, because G1's pair and folding sinks sit only about 40 mV inside saturation there. Three recorded designs did not mend it without breaking another row or worsening the THD, so it stays on the pending list as preamp_gain_fast_hot (note "Preamp gain with fast transistors at 85 C"). At ff_hot_lv G1 also leaves saturation at the peak of a 100 mVpp input.

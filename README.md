# Microphone front end

This IP is the microphone input of a SKY130 microcontroller. An electret capsule on the MIC pin becomes a 1-bit stream at 2.56 MHz on DOUT. A gm-opamp-RC preamplifier gives 15 dB of gain, a second-order single-bit switched-capacitor delta-sigma modulator converts its output at an oversampling ratio of 64 for a 20 kHz band, and a delayed driver puts each bit on the pad at least 4 ns after the falling sampling edge. Analog and digital share one 1.8 V pad pair with no regulator, so the driver's bounce must die out before the next sample (time-domain noise isolation). The clock, the references and the bias currents come from the microcontroller.

The datasheet, doc/datasheet.md, gives the pins, the operating conditions, how to use the IP, every figure with its limit and source, and the main plots.

```
 capsule          MIC                 VINP/VINN                                              Y
 2.5p series ----+--[G1 gm]==[A1 + R1||C1]===[int1: Cs1, Ci1, OTA]===[int2: Cs2, Ci2, OTA]==+==[comparator]==+
 2.5p shunt      |  clamp diodes,               ^   ^                ^                      |                 |
                    INIT switches                |   +-- Cr <---------+----------------------+                 |
                                                 +-- DAC: VREFP/VREFN by DP = PH2 & Y, DN = PH2 & !Y -----------+
 CLK --[clkgen: PH1 PH1E PH2 PH2E CMP DP DN]            Y, PH1E --[outdrv: inverter delay, flop, pad driver]-- DOUT
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one pad pair |
| MIC | analog in | 0 V DC | capsule node, DC set by zero-biased kit diodes |
| CLK | digital in | 2.56 MHz | high in PH1 |
| DOUT | digital out | 1-bit stream | a 1 means the input was above the DAC level |
| VCM, VCMI | reference | 0.90 V, 0.45 V | output and OTA input common mode |
| VREFP, VREFN | reference | 1.10 V, 0.70 V | DAC levels, full scale 0.400 V differential peak |
| IB_G1, IB_A1, IB_OTA1 | bias in | 5 uA each | into a diode-connected NMOS |
| IB_OTA2 | bias in | 2 uA | into a diode-connected NMOS, which runs the second integrator's OTA at about 34 uA on the same leaf as OTA1 |
| INIT | digital in | high at power-up | holds both G1 inputs at VSS until G1's bias has settled |

Assert INIT while the supply comes up and release it about 10 us after VDD is stable, before the signal matters. G1's bias is within 3% of its value 0.85 us after the supply ramp at tt and 1.7 us at ss_hot (the preamp alone, with the follower on NBIAS; note "INIT settling of REF at ss_hot"), the inputs then settle to within a fraction of a millivolt of each other, and the release leaves them with the INIT switches' charge, about 1.3 mV apart at tt.

## Results

Every figure below comes from the CI run of commit d9c39e1 (`.ci/run` on a clean clone, which runs `signoff run signoff/mic_frontend.toml` whole) at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). The drawn cells (int1_sc, ota, comparator, clkgen and outdrv) are simulated from their extracted layout wherever a bench places them: the OTA, clkgen and outdrv from Magic's extraction with the fingers of each transistor merged into one device (`make layout`, extract/merge_parallel.py), int1_sc and the comparator, which draw no transistor in fingers, from the sign-off's own extraction. The preamp (g1, a1, prefb), int2_sc and decap are simulated from their schematics with estimated wire loads. The Netlist column is the label that signoff gives each run, which reads "schematic" while any block of the run, kit standard cells included, comes from a schematic, so it reads "schematic" for every bench here, the extracted core notwithstanding. The Source column says what each bench simulates. A row's bench is the first part of its figure in signoff/mic_frontend.limits.toml. The table was written by doc/results_table.py from the run's spec/values.csv.

That run took 39 minutes on eight cores, with two converter runs of this project beside it for its first ten minutes, and ended SIGNOFF OPEN with every miss in the pending list and `.ci/run` exiting 0; the sign-off's spec group took 31 minutes and its faults 7, and each drawn cell signed off PASS on its own configuration. Its longest converter run took 30.8 minutes against the bench's time-out of 300 minutes (30 times the configuration's patience of 10), and all benches took 232.8 minutes. The converter runs the model beside its transient and prints model_err_db, which the row model_agreement holds. model_sqnr_m6 is met in this run by 0.43 dB at ss_cold, on a single tone inside the loop's scatter of about 1 dB (note "Real-number model", section The -6 dBFS row on a single tone).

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

The rows a1_pm_crossings, a1_cm_pm_crossings and preamp_gain_fast_hot take the crossings of supply and temperature that the four corners leave out, in the Other runs column, where "ff_cold temp=85 vdd=1.98" means fast transistors with low R and C at 85 C and 1.98 V. A row marked pending is not met, or gave no figure at some corner, and `signoff/pending` gives its reason and best figure. A stretch row below its limit is marked "not met (stretch)", because signoff prints it and gates nothing, and the pending list carries it under its own key. The preamp noise row applies at tt and ss_hot only, and the supply current at tt. Each drawn cell also passed its own configuration in the same CI run, with DRC clean, LVS matched and its own row met, and `.ci/run` prints each bench's run time. The loop's SQNR in 20 kHz from `make loop` is 71.3 dB plain and 74.6 dB with Cr, and the mean over three tones at -4 dBFS rises from 73.19 to 73.94 dB with int2's DAC at 1.1 Cs2 (difference equation, no corners; note "Second integrator's DAC capacitor"). The crossings of the specification's ranges, run outside CI, are in the note "Crossings of the specification's ranges".

## Using the project

You need ngspice, xschem, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff` judges every bench against the specification and prints one of SIGNOFF PASS, OPEN, PARTIAL or FAIL on its last line. Only SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, which the run prints too.

Run the whole circuit at typical and print its figures:

    make typical

Lint the decimator and run its testbench around the model in Icarus, then take it through the stock flow into build/flow:

    make decimator
    make flow

Pass the unit tests of the measurement scripts and the loop script:

    make tests

`make layout` draws the core cells in Magic into build/gds and extracts each of them flat into build/merged, with the fingers of each transistor merged into one device (extract/merge_parallel.py), the netlists that the sign-off matches against the schematics and the benches simulate for the OTA, clkgen and outdrv; `make pictures` renders them into the PNGs below, `make schematics` renders the leaf schematics into doc/schematic_CELL.png, `make bench BENCH=stability CORNER=ss_cold` runs one bench at one corner, `make long` runs the long transistor record at typical and the model on the same stimulus, `make loop` prints the SQNR of the loop with and without the resonator and with int2's DAC at 1.0 and 1.1 Cs2, `make model CORNER=tt` runs the real-number model on block runs at one corner and keeps its parameters in model/params_tt.txt, and `make signoff` runs the whole sign-off. `.ci/run` is what CI runs: it installs what it needs, netlists the schematics, draws the core, runs the tests, the whole sign-off and the sign-off of each drawn cell (DRC, LVS, extraction and its own row), and prints the pending list and each bench's run time.

## Layout

The five core cells are drawn in Magic by the scripts in layout/. The pictures below are generated files, drawn by doc/layout_png.py (`make pictures`) from the GDS that `make layout` writes, with the kit's KLayout layer colours. The integrator, the OTA and the comparator are drawn with their two halves mirrored, which `python3 layout/pair_caps.py` checks on an extraction (`signoff extract signoff/CELL.toml CELL --to build/ext`).

| Cell | Picture |
|---|---|
| int1_sc | ![int1_sc](doc/layout_int1_sc.png) |
| ota | ![ota](doc/layout_ota.png) |
| comparator | ![comparator](doc/layout_comparator.png) |
| clkgen | ![clkgen](doc/layout_clkgen.png) |
| outdrv | ![outdrv](doc/layout_outdrv.png) |

## Schematics

Each leaf schematic is drawn as a circuit, with the signal from left to right, VDD at the top, VSS at the bottom and the reason for each size beside its device. The pictures below are generated files, drawn by doc/schematic_png.py (`make schematics`) from the schematics in xschem/ with xschem and ImageMagick. The wide cells (int2_sc, ota, int1_sc, a1, clkgen) come out as overviews at 900 pixels, so open the schematic in xschem to read their device labels. G1's signal path is drawn as a circuit, but its bias, common-mode and clamp groups are still joined by labels, and its PNG is an overview too (pending item schematic_drawings).

| Cell | Picture |
|---|---|
| comparator | ![comparator](doc/schematic_comparator.png) |
| prefb | ![prefb](doc/schematic_prefb.png) |
| decap | ![decap](doc/schematic_decap.png) |
| outdrv | ![outdrv](doc/schematic_outdrv.png) |
| int2_sc | ![int2_sc](doc/schematic_int2_sc.png) |
| ota | ![ota](doc/schematic_ota.png) |
| int1_sc | ![int1_sc](doc/schematic_int1_sc.png) |
| a1 | ![a1](doc/schematic_a1.png) |
| clkgen | ![clkgen](doc/schematic_clkgen.png) |
| g1 | ![g1](doc/schematic_g1.png) |

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics (g1, a1, prefb, ota, int1_sc, int2_sc, comparator, clkgen, outdrv, decap) and the xschemrc |
| spice/ | the levels above: preamp, modulator, mic_frontend, with the estimated loads of the routes between blocks |
| layout/ | one Magic Tcl script for each drawn cell (int1_sc, ota, comparator, clkgen, outdrv), and pair_caps.py, which compares the extracted wiring of the two halves of int1_sc, ota and comparator |
| rtl/ | the sinc3 decimator by 64 (decimator.sv) |
| tb/ | the decimator's testbench around the model, with its reset test, and the script that runs it in Icarus |
| flow/ | the script, design configuration and constraints that take the decimator through the stock OpenROAD flow, and the script that reads the flow's reports |
| benches/ | ngspice decks and their measurement scripts |
| benches/converter.py | the converter bench: writes benches/converter.sp through signoff's header and netlist, runs its transient, and beside it the model's short block runs and the model on the same input, and prints the transistor figures with model_err_db |
| model/ | the loop's difference equation, which sets the loop coefficients, and the real-number SystemVerilog model of the front end with its testbench, its parameter extraction from block runs and its bench (`make model`) |
| signoff/ | the sign-off configuration, the copy of the locked limits, a configuration of kind analog for each drawn cell, the pending list |
| tests/ | unit tests, planted faults (tests/faults) |
| doc/ | the datasheet, the design review table, the design notes, the script that writes the results table, and the PNG plots with the scripts that draw them (layout_png.py, schematic_png.py, plot_preamp.py, plot_converter.py, plot_model.py) |

The sign-off runs every bench listed in its configuration. A few decks are design aids that it does not run:

| Deck | Use |
|---|---|
| benches/clkgen_check.sp | clock phases, comparator and driver on ideal supplies |
| benches/modulator_check.sp | the modulator on its own at a DC input |
| benches/a1_cm_step.sp | the forced step across A1's common-mode sense resistors |
| benches/ota_headroom.sp | the OTA's gain and least Vds - Vdsat at the centre and at 0.35 V a side; it reads device operating points by their schematic names, so run it with `signoff sim benches/design.toml ota_headroom --schematic` |
| benches/converter_long.sp | 4400 cycles of the whole circuit, run by `make long` (hours) for the SNDR of a long record and the drift of MIC and the preamp's output over it (benches/converter_long_post.py) |
| benches/converter_long_model.py | the model on the long record's stimulus from its block runs at the corner, over eight noise seeds and once without noise, run by `make long` beside it |
| benches/preamp_settle.sp | the preamp's differential output at each fall of PH1E against its settled value, with int1 clocked behind it on a fixed DAC pattern: `signoff sim benches/design.toml preamp_settle --corner ss_hot` |
| benches/decap_ring.sp | the whole circuit on its pads, kicked by 10 mA for 1 ns between the rails, for the peak and the 60 dB decay of the supply ring: `signoff sim benches/design.toml decap_ring --corner tt` |

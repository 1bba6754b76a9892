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
| IB_G1, IB_A1, IB_OTA1, IB_OTA2 | bias in | 5 uA each | into a diode-connected NMOS |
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

Assert INIT while the supply comes up and release it about 10 us after VDD is stable, before the signal matters: the preamp's bias settles in about 7 us after the supply ramp. Start CLK any time after the supply is up. The loop settles within a few cycles of its first clock.

Sample DOUT on the rising edge of CLK. Each bit leaves the driver 4 to 15 ns after the falling edge of the internal sampling phase PH1E, which falls a few nanoseconds after CLK falls, so the bit is stable for most of the following half period. Feed DOUT to the decimator's din with the same clock. Divide a word by 2^18 to get the input in units of full scale. The decimator adds 94.5 bit periods of group delay and three more for its registers, and its first three words after reset are partial sums.

## Performance

Each figure below names its source: the real-number model, the schematic, the extracted layout of the drawn core (int1_sc, ota, comparator, clkgen and outdrv) with the rest from its schematic, or the decimator's RTL and routed netlist. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). A row marked pending is not met, or gave no figure at some corner, and signoff/pending gives its reason and best figure.

The table is written by doc/results_table.py from spec/values.csv of the CI run of commit c01bb65 (`.ci/run` on a clean clone).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Other runs | Source | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| conversion_typical | -0.5 to 0.5 dB | -0.0225 |  |  |  |  | extracted core, schematic preamp | schematic | met |
| conversion | -0.5 to 0.5 dB | -0.0225 | -0.0177 | -0.0386 | -0.0243 |  | extracted core, schematic preamp | schematic | met |
| supply_current | at most 550 uA | 429 |  |  |  |  | extracted core, schematic preamp | schematic | met |
| startup | at most 100 mV | 10.56 | 12.35 | 26.14 | 7.462 |  | extracted core, schematic preamp | schematic | met |
| isolation_delay | at least 4 ns | 9.652 | 14.59 | 12.73 | 6.308 |  | extracted core, schematic preamp | schematic | met |
| isolation_settle | at least 0 ns | 373.9 | 369.8 | 371.1 | 375.9 |  | extracted core, schematic preamp | schematic | met |
| isolation_charge | at most 30 uV | 18.82 | 1.219 | 2.474 | 35.88 |  | extracted core, schematic preamp | schematic | pending |
| isolation_mismatch | at most 30 uV |  |  |  |  | tt sample 1: 18.75; tt sample 2: 18.88; tt sample 3: 19.36; tt sample 4: 19.93 | extracted core, schematic preamp | schematic | met |
| preamp_noise | at most 5 uVrms | 5.055 | 7.856 |  |  |  | schematic, extracted int1_sc load | schematic | pending |
| preamp_gain | 14 to 16 dB | 14.95 | 14.79 | 15.73 | 15.02 |  | schematic, extracted int1_sc load | schematic | met |
| preamp_thd | at most -74 dBc | -62.68 | -42.73 | -55.91 | -55.68 |  | schematic | schematic | pending |
| a1_pm | at least 55 deg | 64.35 | 70.34 | 81.44 | 61.55 |  | schematic A1, extracted OTA | schematic | met |
| a1_cm_pm | at least 55 deg | 82.99 | 84.94 | 83.96 | 80.48 |  | schematic A1, extracted OTA | schematic | met |
| ota1_pm | at least 55 deg | 92 | 98.18 | 101.1 | 89.01 |  | schematic A1, extracted OTA | schematic | met |
| ota1_cm_pm | at least 55 deg | 92.9 | 105.3 | 106.4 | 90.08 |  | schematic A1, extracted OTA | schematic | met |
| ota2_pm | at least 55 deg | 88.92 | 85.4 | 82.95 | 85.39 |  | schematic A1, extracted OTA | schematic | met |
| ota2_cm_pm | at least 55 deg | 77.97 | 81.03 | 80.98 | 77.07 |  | schematic A1, extracted OTA | schematic | met |
| model_sndr | at least 70 dB | 64.85 | 54.8 | 62.26 | 61.51 |  | model | schematic | pending |
| model_agreement | -0.3 to 0.3 dB |  |  |  |  |  | extracted core, schematic preamp |  | pending |
| supply_rejection | at least 60 dB | 10.36 | 14.25 | 12.7 | 7.403 |  | model | schematic | met |
| decimator_bench | at most 0 | 0 |  |  |  |  | RTL in Icarus | configured | met |
| decimator_bench_length | at least 1000 | 2211 |  |  |  |  | RTL in Icarus | configured | met |
| decimator_reset | at most 0 | 0 |  |  |  |  | RTL in Icarus | configured | met |
| decimator_routed | at most 0 | 0 |  |  |  |  | routed netlist | configured | met |
| decimator_setup | at least 0 ns | 146.9 |  |  |  |  | routed netlist | configured | met |
| decimator_hold | at least 0 ns | 0.0911 |  |  |  |  | routed netlist | configured | met |
| preamp_offset | -30 to 30 mV | -21.67, 26.39 | -24.51, 30.16 | -24.63, 30.25 | -18.93, 22.8 |  | schematic | schematic | pending |
| startup_preamp_offset | -30 to 30 mV | 1.889 | 0.9845 | 2.141 | 3.412 |  | extracted core, schematic preamp | schematic | met |
| preamp_input_drift | -0.5 to 0.5 V/s | 0.003423 | 0.03589 | 0.001721 | -0.0005686 |  | schematic | schematic | met |
| g1_headroom | at least 50 mV | 77.55 | 51.48 | 90.7 | 49.82 |  | schematic | schematic | pending |
| g1_third_order | at most -76 dBc | -71.56 | -57.01 | -74.66 | -72.51 |  | schematic | schematic | pending |
| resistor_noise | 0.95 to 1.05 | 1 | 1 | 1 | 1 |  | schematic | configured | met |
| comparator_decisions | at most 0 | 0 | 0 | 0 | 0 |  | extracted | schematic | met |
| comparator_decide | at most 20 ns | 6.29 | 8.278 | 7.106 | 4.776 |  | extracted | schematic | met |
| converter_decisions | at most 0 | 0 | 2 | 0 | 0 |  | extracted core, schematic preamp | schematic | pending |
| int1_vin_gain | 0.475 to 0.525 | 0.5013 | 0.501 | 0.5007 | 0.5015 |  | extracted core, schematic preamp | schematic | met |
| int1_dac_gain | -0.21 to -0.19 | -0.2008 | -0.2006 | -0.2004 | -0.201 |  | extracted core, schematic preamp | schematic | met |
| int1_resonator_gain | -0.002625 to -0.002375 | -0.003447 | -0.003685 | -0.003423 | -0.00323 |  | extracted core, schematic preamp | schematic | pending |
| int2_int1_gain | 0.2375 to 0.2625 | 0.2494 | 0.2497 | 0.2495 | 0.2494 |  | extracted core, schematic preamp | schematic | met |
| int2_dac_gain | -0.105 to -0.095 | -0.1004 | -0.1003 | -0.1002 | -0.1004 |  | extracted core, schematic preamp | schematic | met |
| converter_lag | 0 to 4 cycles | 2.984 | 2.982 | 1.597 | 2.976 |  | extracted core, schematic preamp | schematic | met |
| isolation_floor | at most 3 uV | 0.00692 | 0.004093 | 0.01051 | 0.1858 |  | extracted core, schematic preamp | schematic | met |
| isolation_scale | 27 to 33 uV |  |  |  |  | tt inject_charge=3e-17: 28.77 | extracted core, schematic preamp | schematic | met |
| outdrv_delay_early | at least 4 ns | 9.673 | 14.67 | 12.84 | 6.317 |  | extracted | schematic | met |
| outdrv_delay_late | at most 15 ns | 10.01 | 14.97 | 13.86 | 6.645 |  | extracted | schematic | met |
| model_sqnr_m6 | at least 73 dB | 73.31 | 73.06 | 72.68 | 73.45 |  | model | schematic | pending |
| model_sqnr_m4 | at least 73 dB | 74.13 | 74.2 | 73.51 | 74.4 |  | model | schematic | met |
| model_sqnr_m3 | at least 73 dB | 73.94 | 75.02 | 73.26 | 74.44 |  | model | schematic | met |
| startup_cost | at most 26500 | 17007 | 16656 | 16827 | 20923 |  | extracted core, schematic preamp | schematic | met |
| converter_cost | at most 276000 | 214663 | 193860 | 204645 | 235628 |  | extracted core, schematic preamp | schematic | met |
| preamp_thd_cost | at most 420000 | 324673 | 334143 | 287547 | 349452 |  | schematic | schematic | met |
| comparator_check_cost | at most 165000 | 133296 | 118776 | 124353 | 147090 |  | extracted | schematic | met |
| isolation_cost | at most 117000 | 93439 | 91525 | 97386 | 89331 |  | extracted core, schematic preamp | schematic | met |

## Plots

### Preamplifier

Gain from MIC to the preamp's differential output, and the noise density referred to MIC with and without the clamp diodes' junction noise (`signoff sim signoff/mic_frontend.toml preamp_noise --corner tt` on commit 60bcea7, drawn by doc/plot_preamp.py from the deck's curve file). The dashed lines are the gain window of 14 to 16 dB.

![Preamp gain and noise density](preamp_response.png)

### Converter

The two integrators' differential outputs and the bit over twelve cycles of the whole-circuit run at tt, on the extracted core (the converter bench of the CI run of commit 909a7f9, drawn by doc/plot_converter.py from its wave file). Y is the comparator's output inside the IP, DOUT the board side of the pad, one half cycle later.

![Integrators and bitstream](converter_waves.png)

### Model

SNDR in 20 kHz against the input level, and the output spectrum at the level of the peak, from the real-number model at ss_hot, its worst corner, with every parameter from the block runs at that corner (the model bench of the CI run of commit c01bb65, drawn by doc/plot_model.py from the bench's bit files). The preamp's distortion and noise at ss_hot set the peak of 54.8 dB at -20 dBFS, against the specification's 70 dB. The long transistor record at tt, which the model's SNDR at tt (64.9 dB) is to be set beside, has not finished (see the pending list).

![Model SNDR and spectrum at ss_hot](model_ss_hot.png)

### Schematics

The leaf cells, rendered from their xschem schematics by doc/schematic_png.py (`make schematics`). G1 is not rendered yet.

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

- The preamp misses its THD (-62.7 dBc at tt, -42.7 dBc at ss_hot), its noise at ss_hot (7.9 uVrms) and its offset at the slow corners by a few tenths of a millivolt. Through the model, these limit the peak SNDR to 54.8 to 64.9 dB against 70 dB, and the supply rejection is about 10 dB, because the supply reaches G1's two inputs through unequal loads.
- The first integrator's sampled charge moves by 35.9 uV with the driver toggling at ff_cold, against 30 uV.
- The resonator coefficient reads 30 to 47% above design on the extracted core.
- At ss_hot the converter makes two decisions against the sign of int2, which trace to the simulator's time step across the comparator's regeneration.
- G1's schematic is not redrawn, so this datasheet does not show it.

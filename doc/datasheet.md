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

PERFORMANCE_TABLE

## Plots

### Preamplifier

Gain from MIC to the preamp's differential output, and the noise density referred to MIC with and without the clamp diodes' junction noise (`signoff sim signoff/mic_frontend.toml preamp_noise --corner tt` on commit 60bcea7, drawn by doc/plot_preamp.py from the deck's curve file). The dashed lines are the gain window of 14 to 16 dB.

![Preamp gain and noise density](preamp_response.png)

### Converter

The two integrators' differential outputs and the bit over twelve cycles of the whole-circuit run at tt, on the extracted core (the converter bench of the CI run of commit 909a7f9, drawn by doc/plot_converter.py from its wave file). Y is the comparator's output inside the IP, DOUT the board side of the pad, one half cycle later.

![Integrators and bitstream](converter_waves.png)

### Model

SNDR in 20 kHz against the input level, and the output spectrum at the level of the peak, from the real-number model at ss_hot, its worst corner, with every parameter from the block runs at that corner (the model bench of the CI run of commit 9d8fc91, drawn by doc/plot_model.py from the bench's bit files). The preamp's distortion and noise at ss_hot set the peak of 54.8 dB at -20 dBFS, against the specification's 70 dB. The long transistor record at tt, which the model's SNDR at tt (64.9 dB) is to be set beside, has not finished (see the pending list).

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

# Second integrator's DAC capacitor

The second integrator takes its DAC from a capacitor of its own, Cd2 = 1.1 Cs2, placed beside Cs2 in int2_sc. Each cycle int2 then steps by

```
v2[n+1] = v2[n] + (Cs2/Ci2) v1[n] - (Cd2/Ci2) d[n] = v2[n] + 0.25 v1[n] - 0.275 d[n]
```

where d is the DAC level (plus or minus 0.400 V) and v1 the first integrator's output. The loop's quantization noise in band is about 1 dB lower than with the DAC on Cs2, which the noise budget counts on.

## Circuit

Cd2 is one 11.55 um square cap_mim_m3_1, 273.8 fF against 248.6 fF for Cs2's 11 um unit at tt (the model bench's capacitor run), a ratio of 1.101. Over the four corners the ratio reads 1.100 to 1.102, because area and perimeter of a square of nearly the unit's size scale alike. Cs2 and Cd2 share one bottom plate on each side and the bottom-plate switches of the DAC-on-Cs2 design, so the charge is still defined when PH1E falls.

| Phase | Cs2 top plates | Cd2 top plates | Bottom plates |
|---|---|---|---|
| PH1 | int1's outputs, through the input gates | joined P to N (MNJD, MPJD) | VCMI (PH1E) |
| PH2 | joined P to N through DP or DN (MNJSP, MPJSP, MNJSN, MPJSN) | VREFP or VREFN by DP and DN, as before | summing nodes |

Joining each pair of top plates leaves them at their common level, which is int1's output common mode for Cs2 and (VREFP + VREFN)/2 for Cd2, with no differential charge. Neither capacitor then moves common-mode charge into the summing nodes. int2_sc has no PH2B port, so Cs2's top plates are joined by two transmission gates in parallel, one on DP and DPB and one on DN and DNB, since exactly one of DP and DN is high through PH2. The ports are unchanged.

The converter's fit of int2's step against the bit (`converter.int2_bit`, in volts per bit) is designed at -0.275 x 0.400 V = -0.110 V. The int2_dac_gain row holds each loop coefficient within 5% of its design value, so its window becomes -0.1155 to -0.1045.

## Loop runs

`make loop` compares the two coefficients with the difference equation of model/loop.py (Cr/Ci1 = 2.5e-3, 65536 samples, Hann window, mean of the SQNR in dB over the tones). The runs below are of commit f1feb7d.

| Tones | Ratio Cd2/Cs2 | -6 dBFS | -4 dBFS | -3 dBFS |
|---|---|---|---|---|
| 977, 2930 and 6602 Hz | 1.00 | 72.63 | 73.19 | 71.82 |
| 977, 2930 and 6602 Hz | 1.10 | 72.88 | 73.94 | 72.84 |
| nine from 977 Hz to 10.5 kHz | 1.00 | 72.98 | 73.30 | 72.85 |
| nine from 977 Hz to 10.5 kHz | 1.10 | 73.15 | 74.40 | 74.12 |

At -4 dBFS the larger DAC gains 0.75 dB over three tones and 1.09 dB over nine, and 1.0 and 1.3 dB at -3 dBFS. One tone alone scatters by about 1 dB, so the nine-tone mean is the firmer figure. The three-tone means sit 0.4 to 0.7 dB below the architecture's 73.6 and 74.6 dB, because the tones are not the same bins. A sweep of the ratio with the same equation over nine other tones, run outside `make loop`, read 73.14, 74.24, 74.53, 74.03, 74.22 and 73.56 dB at -4 dBFS for 1.0, 1.05, 1.1, 1.15, 1.2 and 1.3, so 1.1 sits on the flat top.

## In the model

The model reads `cd2_ci2` from the netlist like every other ratio (model/extract.py, plates TDP-BP and TDN-BN of int2_sc), and its int2 step is `g2 (c2 (v1 + e2) - cd2 d)` with `alpha = c2 + cd2` for the settling and the finite gain. The kT/C noise of Cd2 is added to int2's sampled noise, referred through Cs2.

The model bench at tt (`signoff sim signoff/mic_frontend.toml model --corner tt -j 1`, commits 0f32a20 and 0ca2e76, which read the same) against the DAC on Cs2 (commit d47cd95, the note on the real-number model):

| Figure | DAC on Cs2 | Cd2 = 1.1 Cs2 |
|---|---|---|
| sqnr_m6_db | 73.31 | 73.62 |
| sqnr_m4_db | 74.13 | 76.43 |
| sqnr_m3_db | 73.94 | 75.11 |
| sndr_db | 64.85 at -10 dBFS | 64.65 at -8 dBFS |
| OTA2 crossover in PH2 | 40.7 MHz | 25.1 MHz |
| int2 sampled noise per sample | 404 uV | 610 uV |

The peak SNDR is set by the preamp's distortion and noise, so it does not move. Cd2 loads OTA2's summing node in PH2 and lowers its crossover, which still settles the step to far below a part per million in PH2. The second integrator's noise is shaped by the first integrator's gain and stays a few microvolts in band.

## Converter

The whole circuit at tt (`signoff sim signoff/mic_frontend.toml converter --corner tt -j 1`, commit 0ca2e76, 21.5 minutes) fitted int2's step at 0.2495 against int1 and -0.1104 V against the bit, 0.4% from the new design value of -0.110. The other coefficients did not move (int1 0.5012 against its input, -0.2008 against the bit, -3.59e-3 against int2), and err_db read -0.025 dB, idd_ua 426.8 uA and lag_cycles 3.19 in 215,348 time points. int2 peaked at 167 mV a side and int1 at 362 mV. The run made one decision against the sign of int2, at +1.69 mV at the strobe with the bit low (97.92 us), of the same size as the latch flips in the pending list.

Until the int2_dac_gain row takes the new design value, it reads -0.1104 as a miss against its window of -0.105 to -0.095.

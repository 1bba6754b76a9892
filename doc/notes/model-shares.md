# Model noise shares

The model bench splits the in-band noise at the level of the peak SNDR into the lines of the architecture's noise budget, so that you can read the budget straight from a run. Each share comes from a model run with that source alone, at the same level and tone as the peak, and is given in microvolts rms in 20 kHz at the modulator input.

| Figure | Run | Share |
|---|---|---|
| share_quantization_uv | every noise and distortion term off | the whole in-band noise |
| share_preamp_uv | the preamp's white, flicker and junction noise alone | root of its in-band mean square less quantization's |
| share_int1_uv | the first integrator's sampled noise alone | the same |
| share_distortion_uv | the preamp's k2 and k3 alone | root of the power in the bins of harmonics 2 to 5 less quantization's own power in those bins |
| share_rest_uv | the second integrator's sampled noise alone | as the preamp |
| int1_noise_uv | none | int1_noise_v2 x 2 x 20 kHz / fs, the extraction's .noise estimate in band |

The noise sources run at ten times their amplitude, and their share is divided by ten. The quantization noise changes with the bit pattern: eight runs of the loop's difference equation at -8 dBFS, each with another 1 uV of dither, read 27.1 to 30.5 uV in band, a spread of 7.5% in power (about 60 uV^2). At the true size that would swamp a share of a few microvolts. At ten times the amplitude the same spread moves a share of 4 uV by about 2% and the larger shares by far less, and the loop stays linear, because the boosted noise is still millivolts against a full scale of 0.4 V. Distortion is not boosted, because its harmonics do not scale linearly once they reach -30 dBc, and only its bins are counted. A share keeps the sign of the difference, so a source under the scatter reads negative instead of zero.

The model counts noise in every bin of the band but the tone's five, scaled to the whole band. The bench also prints the root sum of squares of the shares beside the in-band noise and distortion of the full run at the same level. The two agree within 7% at every corner, which is the spread of the quantization noise, so the sources add in power and none is missing from the list.

## Results

The model bench at each corner (`signoff sim signoff/mic_frontend.toml model --corner CORNER -j 1`, commit 0ca2e76):

| Figure, uV in band | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| level of the peak SNDR | -4 dBFS | -8 dBFS | -20 dBFS | -10 dBFS | -12 dBFS |
| share_quantization_uv | 33 | 29.5 | 26.6 | 25.6 | 27.5 |
| share_preamp_uv | 22 | 28.2 | 30.3 | 26.2 | 25.0 |
| share_int1_uv | 18 | 26.5 | 26.3 | 21.3 | 25.6 |
| share_distortion_uv | 16 | 38.3 | 28.1 | 59.3 | 41.0 |
| share_rest_uv | 8 | 4.1 | 4.3 | 3.9 | 3.7 |
| int1_noise_uv (.noise estimate) | 18 | 27.8 | 27.5 | 22.3 | 26.7 |
| full run at that level | | 66.1 | 54.0 | 71.6 | 62.0 |
| root sum of squares of the shares | 47 (34 without quantization) | 62.0 | 55.9 | 73.0 | 61.1 |
| sndr_db | 71 dB | 64.65 | 54.40 | 61.95 | 61.21 |

Every figure comes from the model on the extracted int1_sc, OTA and comparator and on the schematics of g1, a1, prefb and int2_sc. int1_noise_uv is a parameter of the model, not a run, and the run's share_int1_uv lies within 1.3 uV of it at every corner.

The distortion is the largest share at tt, ss_cold and ff_cold, and it sets the peak level: at ss_hot the harmonics still add 28 uV at -20 dBFS, as much as the preamp's noise. The preamp's noise (25 to 30 uV) and the first integrator's sampled noise (21 to 27 uV) sit above their lines of 22 and 18 uV at every corner. The second integrator, with its DAC capacitor of 1.1 Cs2, adds about 4 uV.

The quantization share is read at the peak level, not at the budget's -4 dBFS, and the loop's quantization noise falls with the level. At -4 dBFS the noiseless run at tt (sqnr_m4_db 76.43 dB) puts it at 27 uV. The distortion share likewise grows with the level, so the budget's 16 uV at -4 dBFS has to be read against the preamp_thd row, not against this share.

# G1 trial: shorter input pair

## What failed

preamp_thd at tt reads -62.6 dBc, with HD2 at -65.3 dBc and HD3 at -66.0 dBc. The input difference MIC - REF already carries HD2 at -66.6 dBc. The input pair (pfet_01v8_lvt, 336 um / 4 um a side) has about 11 pF of gate oxide, whose signal-dependent part forms a nonlinear divider with the capsule on MIC and with the 5 pF reference capacitor on REF.

## Trial

The pair length was halved to 2 um at the same width in a copy of G1's netlist. This halves the gate area, doubles W/L and raises gm. G1's schematic was not changed.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| MIC / SOURCE at 1 kHz, before | 0.355 | 0.349 | | |
| MIC / SOURCE at 1 kHz, trial | 0.418 | 0.414 | | |
| preamp_thd thd_dbc, before | -62.62 | -42.74 | | |
| preamp_thd thd_dbc, trial | -64.42 | -41.15 | | |
| preamp_thd HD2 / HD3, dBc, trial | -79.2 / -64.6 | -41.5 / -52.6 | | |
| HD2 of MIC - REF, dBc, trial | -73.2 | -60.6 | | |
| preamp_noise vn_uvrms, trial | 4.54 | 8.15 | 4.09 | 3.90 |
| vn_amp_uvrms / vn_junction_uvrms, trial | 4.41 / 1.10 | 5.27 / 6.21 | | |
| preamp_ac gain_db, trial | 15.74 | 15.49 | 16.29 | 15.81 |
| g1_headroom.min_margin_mv, trial | 77.0 | 38.0 (XMP1) | 90.4 | 49.2 |

The trial's preamp_thd runs took 378760 time points in 2.67 minutes at tt and 370180 in 2.65 minutes at ss_hot.

## Result

The input divider is much cleaner at tt (HD2 of MIC - REF from -66.6 to -73.2 dBc) and HD2 at the output falls to -79 dBc, so HD3 from G1's low gm Rs now limits tt. At ss_hot the pair has less drain window (38 mV) and the distortion stays at -41 dBc. Less input capacitance lets the junction noise rise at ss_hot (6.2 uVrms), as the review predicted for a smaller pair. The gain rises by 0.8 dB, so R1 would have to fall by about 9 % to hold 15 dB. The trial was not kept.

# G1 trial: larger source resistors

## What failed

G1 runs its pair at gm Rs of about 1.3 (gm near 440 uS, Rs = 3 kohm), far from the 3 to 5 of the plan. The pair's source then follows the gate by only about 57 %, so a large part of the input swing lands on Vgs, where the pair's transfer and its gate capacitance are nonlinear. The gain spread over the corners is 0.94 dB (14.79 to 15.73 dB).

## Trial

Each of G1's eight source resistor units was lengthened from 11.93 um to 17.9 um (Rs from 3.0 to about 4.5 kohm, gm Rs near 2), and R1 in prefb from 127.11 um to 164.3 um, so that the gain stays at 15 dB. Both were changed in copies of the netlists. The schematics were not changed.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| preamp_ac gain_db, before | 14.95 | 14.79 | 15.73 | 15.02 |
| preamp_ac gain_db, trial | 14.84 | 14.66 | 15.42 | 14.92 |
| g1_linearity HD3, dBc, before | -71.6 | -57.0 | -74.7 | -72.5 |
| g1_linearity HD3, dBc, trial | -76.2 | -60.0 | -78.3 | -78.6 |
| preamp_thd thd_dbc, before | -62.62 | -42.74 | | |
| preamp_thd thd_dbc, trial | -63.75 | -44.12 | | |
| preamp_thd HD2 / HD3, dBc, trial | -65.7 / -68.2 | -44.3 / -57.2 | | |
| preamp_noise vn_uvrms, trial | 5.80 | 8.64 | 5.22 | 4.95 |
| g1_headroom.min_margin_mv, trial | 80.9 | 56.8 (XMP1) | 93.4 | 53.1 |

The trial's preamp_thd runs took 326060 time points in 2.55 minutes at tt and 334240 in 2.60 minutes at ss_hot.

## Result

The gain spread narrows to 0.76 dB and HD3 falls by 3 to 6 dB, but HD2, which comes from the input nodes at tt and from the pair's drain window at ss_hot, hardly moves. The thermal noise of the larger Rs and the lower Gm, which refers the sinks' noise to the input with a larger factor, raise the noise by 1.1 uVrms at tt. The trial was not kept.

# G1 trial: half the sink degeneration

## What failed

preamp_thd at ss_hot reads -42.7 dBc against -74 dBc, with HD2 at -43.0 dBc. The DC sweep of G1 alone (g1_linearity) reads HD2 at -46.7 dBc at ss_hot against -78.0 dBc at tt, and g1_headroom puts the input pair XMP1 only 51 mV above Vdsat at ss_hot with MIC at -50 mV. The pair is close to the edge of saturation at the negative peak.

## Cause

The folding nodes sit at NCAS less the cascode's Vgs. Below them the sinks need their Vdsat plus the 0.2 V across their 2.35 kohm degeneration, and above them the pair's drain window closes at the gate voltage plus |Vtp|. At ss_hot the window is too small for both.

## Trial

The degeneration of the sinks (RD1, RD2), of their reference (RDS) and of the NCAS reference (RX) was halved in a copy of G1's netlist, so that the sink currents and the cascode bias keep their ratios while NCAS and the folding nodes fall by about 0.1 V. G1's schematic was not changed.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| g1_headroom.min_margin_mv, before | 77.6 | 51.5 | 90.7 | 49.8 |
| g1_headroom.min_margin_mv, trial | 82.8 | 102.5 | 97.0 | 54.3 |
| g1_linearity HD2, dBc, before | -78.0 | -46.7 | -61.7 | -62.0 |
| g1_linearity HD2, dBc, trial | -65.3 | -69.9 | -61.2 | -61.5 |
| preamp_thd thd_dbc, before | -62.62 | -42.74 | | |
| preamp_thd thd_dbc, trial | -57.89 | -66.59 | | |
| preamp_thd HD2 / HD3, dBc, trial | -58.3 / -68.0 | -73.4 / -67.6 | | |
| preamp_noise vn_uvrms, before | 4.73 | 7.64 | | |
| preamp_noise vn_uvrms, trial | 5.73 | 8.38 | 5.15 | 4.97 |
| preamp_ac gain_db, trial | 14.94 | 14.98 | 15.70 | 14.96 |

The trial's preamp_thd runs took 327060 time points in 2.49 minutes at tt and 334420 in 2.43 minutes at ss_hot.

## Result

More headroom removes the ss_hot failure mechanism (-66.6 dBc instead of -42.7), but the sinks' noise current rises with the lower degeneration, so the amplifier noise rises by 1 uVrms at tt and the row fails at tt as well. THD at tt falls to -57.9 dBc, with HD2 from G1 itself. The trial was not kept. A lower sink drop only helps together with a lower sink current, and the sink current carries the pair current.

# Isolation on the extracted core

## What failed

With int1_sc, ota, comparator, clkgen and outdrv simulated from their extracted layouts, the CI run of commit 9b77717 gave these isolation figures (schematic figures of the CI run of 0d14e15 in brackets):

| Corner | edge_delay_ns | charge_diff_uv | floor_uv | tran_points_total |
|---|---|---|---|---|
| tt | 9.65 (7.80) | 17.89 (7.88) | 0.46 | 94316 |
| ss_hot | 14.59 (stopped) | 1.09 (stopped) | 0.17 | 92366 |
| ss_cold | no figure (9.77) | no figure (1.74) | no figure | 97824 |
| ff_cold | 6.31 (5.16) | 32.79 (12.29) | 0.04 | 88881 |

The four mismatch samples at tt read 17.8 to 18.6 uV. The charge difference at ff_cold is over its 30 uV limit. At ss_cold the post refused the run, because DOUT made three edges in the cycle after 1194 ns, where it must make one.

## Cause

Not found. The driver's delay grew by about 2 ns at every corner, so its edge lands later in the sampling phase. The charge difference doubled at tt and nearly tripled at ff_cold, while the two sides of int1_sc and of the OTA carry unequal route capacitance (8.8 fF from OUTP to TP against 12.3 fF from OUTN to TN in int1_sc, and 9.4 fF on OUTP against 6.6 fF on OUTN in the OTA). Rail bounce that meets unequal capacitance on the two sides becomes a differential charge, which is what the row measures. The extra DOUT edges at ss_cold have not been read from the waveforms.

## Fix

Open. The next steps are to read the ss_cold waveforms of DOUT and the driver's inner node, and to mirror the routes of int1_sc's channels and the OTA's outputs. The isolation rows stay in the pending list.

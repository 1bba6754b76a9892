# Crossings of the specification's ranges

The four sign-off corners pair slow transistors with a low supply and fast ones with a high supply. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI. The corners are in benches/design.toml.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

The runs were made with `signoff sim benches/design.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high` on the tree of merge commit 262b120 (the clkgen and outdrv layouts merged, the ota and comparator layouts not yet). int1_sc, clkgen and outdrv were simulated from their extracted layout, every other block from its schematic.

## Figures

| Bench | Figure | Row limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| preamp_ac | gain_db | 14 to 16 | 15.90 | **13.29** | **13.94** | 15.87 |
| preamp_noise | vn_uvrms | 5 | 4.19 | **9.25** | **8.43** | 4.28 |
| preamp_noise | vn_amp_uvrms | | 4.10 | 7.04 | 5.84 | 4.19 |
| preamp_noise | vn_junction_uvrms | | 0.86 | 6.00 | 6.08 | 0.87 |
| g1_headroom | min_margin_mv | 50 | 94.4 | **5.4** | 92.6 | 51.3 |
| g1_linearity | hd2_dbc | | -67.9 | -38.9 | -55.8 | -63.8 |
| g1_linearity | hd3_dbc | -76 | -79.8 | **-50.1** | **-61.7** | -76.9 |
| stability | a1_cm_pm_deg | 55 | 83.6 | 82.4 | 80.8 | 84.8 |
| stability | ota1_pm_deg | 55 | 92.9 | 92.4 | 97.2 | 90.7 |
| stability | ota1_cm_pm_deg | 55 | 93.8 | 93.8 | 100.3 | 91.7 |
| stability | ota2_pm_deg | 55 | 91.6 | 89.4 | 86.2 | 88.7 |
| stability | ota2_cm_pm_deg | 55 | 73.4 | 75.1 | 77.5 | 73.0 |
| res_noise | noise_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| outdrv_check | outdrv_delay_min_ns | 4 | 8.14 | 11.22 | 14.67 | 6.32 |
| outdrv_check | outdrv_delay_max_ns | 15 | 8.60 | 11.45 | 14.97 | 6.65 |
| comparator_check | wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator_check | decide_ns | 20 | 3.09 | 2.98 | 4.12 | 2.17 |
| comparator_check | kick_mv | | 4.94 | 4.45 | 3.75 | 5.75 |
| startup | cm_err_mv | 100 | 7.5 | 14.6 | 12.4 | 7.5 |
| startup | preamp_dm_mv | 30 | 0.77 | 1.87 | 0.56 | 2.49 |
| startup | tran_points | 26500 | 16975 | 17411 | 16733 | 21411 |

Bold figures miss their row. The preamp's noise row applies at tt and ss_hot only, and the THD row is judged on the whole preamp, so the g1_linearity and noise figures here only show the trend.

## What failed

The preamp stops working as designed at ff_hot_lv. G1's least margin to saturation falls to 5.4 mV with MIC 50 mV below rest, its HD2 rises to -39 dBc and the gain drops to 13.3 dB. Fast thresholds at 85 C and 1.62 V leave G1's folding sinks and its pair too little drain window at once, which is the same shared window through NCAS that the note on G1 headroom describes at ff_cold. At ss_rc_low the gain reads 13.9 dB, because low-resistance poly lowers R1 against a Rs whose gm Rs of about 1.3 is too small for the gain to follow R1/Rs. At both hot crossings the clamp junctions add about 6 uV of noise, as at ss_hot.

The driver's delay at ss_rc_low, 14.97 ns, meets its 15 ns row by 0.03 ns.

The comparator makes no wrong decision at any crossing, and the start-up figures stay well inside their rows. The table gives no a1_pm_deg, because these runs read A1's loop with a voltage injection alone, which reads high. A1's loops as built now are in the section below.

## Fix

Not made. The preamp's misses at ff_hot_lv and ss_rc_low have the same cause as its open rows at the sign-off corners (gm Rs far below the plan's 3 to 5, and one drain window shared through NCAS), so they are listed in the pending list with those rows rather than as rows of their own corners. The gain with fast transistors at 85 C is the exception: it is a row of its own, preamp_gain_fast_hot, at 1.62 and 1.98 V (13.66 and 13.63 dB with G1 as built now), pending with three recorded designs in the note "Preamp gain with fast transistors at 85 C".

## A1's loops

A1 was measured again at these crossings with its Miller capacitor at 3.9 pF, both injections at one break and both phases (`signoff sim benches/design.toml stability --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high` on the commit that changed A1). The worse phase is PH1 in every case.

| Figure | Row limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| a1_pm_deg | 55 | 88.24 | 64.12 | 69.94 | 84.42 |
| a1_cm_pm_deg | 55 | 90.34 | 88.56 | 85.58 | 92.67 |

The crossings of supply and temperature with tt, ss and ff transistors are rows of the sign-off (a1_pm_crossings, a1_cm_pm_crossings), so CI runs them. The least differential margin among them is 63.48 degrees, with ff transistors at 1.98 V and 85 C.

# Isolation bench tolerances and run time

## Bench

`benches/isolation.sp` holds the core (int1_sc, OTA1, comparator, clkgen, outdrv, decap), the preamp with its capsule on the same pads, and a detached copy of the driver's pad stage (inv_4 predriver, pad MOSFETs, pad and 20 pF) on its own supply. The copy has no delay chain or flop: its data comes from a bench source 408 ns after the start of each toggling period, close to the real DOUT edge. The deck runs three transients in one ngspice process, each 205 ns of PH2 and four clock cycles long, so that two cycles settle and two are measured:

| Run | DOUT | Copy | Used for |
|---|---|---|---|
| toggle | toggles every cycle | toggles | edge delay, settle margin, charge |
| quiet | held | toggles | charge against the toggle run |
| floor | held | held | numerical floor against the quiet run |

The tolerances are reltol 1e-5 (deck parameter `tolerance`), vntol 1e-8 and abstol 1e-14, with a 1 ns step limit. Each transient prints `tran_points`, and the deck prints `tran_points_total` for all three.

## What failed

At reltol 1e-6, vntol 1e-9 and abstol 1e-15 the first of the three runs did not finish within the 8 minute time-out at tt, and earlier forms of the deck stopped with "Timestep too small" in the comparator or at int1's summing node. At commit fff2758, with reltol 1e-5, the floor read 3.9 uV at ff_cold and 3.5 uV at ss_cold and the ss_hot run stopped at the first clock edge, as recorded in the design review (finding 23). Of those, only ss_hot was repeated here, and it finished with a floor of 2.10 uV. That deck starts OTA1 with its CMFB node at VSS and both outputs at VDD, so its integrator has no gain while it is measured (see the note on the isolation start). An ss_cold run of an older deck once stopped on a BSIM4 parameter check in a dlygate4sd3_1 cell, which the design no longer uses; ss_cold now runs.

## Fix

With int1 started settled and the copy reduced to its pad stage, reltol 1e-5 gives a floor of 0.94 uV or less at every corner and mismatch sample. Halving reltol to 5e-6 (`--at tolerance=5e-6`) moves the charge difference by 0.70 uV at most, under a tenth of its 30 uV window, the edge delay by 2 ps or less and the settle margin by 0.03 ns or less. It costs about 23% more time points.

| Corner | charge_diff_uv, 1e-5 | charge_diff_uv, 5e-6 | floor_uv, 1e-5 | floor_uv, 5e-6 | tran_points_total, 1e-5 | tran_points_total, 5e-6 |
|---|---|---|---|---|---|---|
| tt | 9.16 | 8.74 | 0.13 | 0.05 | 57436 | 70393 |
| ss_hot | 0.78 | 0.69 | 0.12 | 0.36 | 54012 | 66110 |
| ff_cold | 15.31 | 14.61 | 0.64 | 0.21 | 53721 | 66012 |
| ss_cold | 2.19 | 1.75 | 0.19 | 0.01 | 53210 | 65207 |

## Results

The figures below are from commit bd29db3 (long-channel delay chain in outdrv), run with `signoff sim` one corner at a time on one thread, with two other simulation jobs on the same 8-core machine. Wall minutes are per transient, from the time each run's waveform file was written.

| Corner | Sample | edge_delay_ns | settle_margin_ns | charge_diff_uv | floor_uv | tran_points (toggle, quiet, floor) | tran_points_total | Wall minutes (toggle, quiet, floor) |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | 7.79 | 377.3 | 9.16 | 0.13 | 19103, 19249, 19084 | 57436 | 1.37, 1.27, 1.39 |
| tt | 1 | 7.83 | 377.3 | 13.87 | 0.73 | 17935, 18545, 18357 | 54837 | 1.29, 1.34, 1.29 |
| tt | 2 | 7.80 | 377.6 | 9.27 | 0.15 | 18937, 18883, 18713 | 56533 | 1.27, 1.48, 1.41 |
| tt | 3 | 7.78 | 377.7 | 9.44 | 0.94 | 17920, 18380, 18238 | 54538 | 1.23, 1.21, 1.25 |
| tt | 4 | 7.80 | 377.7 | 7.94 | 0.44 | 17648, 18098, 17963 | 53709 | 1.17, 1.17, 1.21 |
| ss_hot | nominal | 11.61 | 373.5 | 0.78 | 0.12 | 17550, 18318, 18144 | 54012 | 1.28, 1.37, 1.32 |
| ff_cold | nominal | 5.15 | 380.3 | 15.31 | 0.64 | 18134, 17887, 17700 | 53721 | 1.18, 1.11, 1.26 |
| ss_cold | nominal | 9.77 | 374.2 | 2.19 | 0.19 | 17230, 18286, 17694 | 53210 | 1.26, 1.29, 1.35 |

Every run found exactly one PHD rise and at most one DOUT edge in each cycle.

At commit 034dd7a, with the RC delay in outdrv, the same bench gave edge delays of 7.72, 10.82, 5.53 and 11.07 ns, settle margins of 372.9 ns or more, charge differences of 9.26, 1.57, 15.30 and 1.97 uV and floors of 0.62 uV or less at tt, ss_hot, ff_cold and ss_cold, and 8.35 to 13.64 uV (floors up to 1.20 uV) over four mismatch samples at tt.

A whole corner, with its first `op` and the post script, takes 3.6 to 4.0 minutes, so a time-out of 12 minutes for each run of the bench is three times its run. The machine was not idle, so these times are upper bounds. `signoff sim` at tt with `--samples 4` runs the nominal case and the four samples one after another, 19.4 minutes in all.

# Preamp load and MIC pad

## Benches

The capsule now reaches MIC through the package pad of the bench fixtures (2 nH bond wire, 2 pF on the die side), as every other pad does. The pad is placed in preamp_ac, preamp_noise, preamp_offset, g1_headroom, startup, isolation, the A1 part of stability and the A1 common-mode step deck. The converter and preamp_thd decks still tie the capsule straight to MIC, for the cost given under Distortion run.

The AC and noise benches are loaded by int1_sc itself, in place of the earlier copy of its sampling switches and capacitors. OTA1 is left out, and int1's summing nodes are tied to VCMI and its outputs and resonator inputs to VCM, where OTA1 and OTA2 hold them. The AC and noise decks (preamp_ac, preamp_noise and the A1 loops of stability) hold int1 in PH1 with DC levels on the phase nets, because PH1 is where the preamp charges Cs1 and an AC analysis cannot clock the switches. A distortion deck with clkgen from a 50 ohm clock through its own pad and a fixed DAC pattern of alternating bits on clkgen's Y input was tried as well (see Distortion run). preamp_thd prints mic_mvpp, the peak-to-peak swing of MIC over the kept record.

The pad's 2 pF adds to the capacitance at MIC, so the capsule's transfer to MIC at 1 kHz drops from 0.355 to 0.276 at tt. The distortion deck sets its amplitude on the die side and is not affected. The converter's source amplitude must rise by the same ratio (1.284) to keep 100 mVpp on MIC.

## Figures

Before is commit c0e11ea and after is commit 663d661 (the isolation run at ss_hot is at commit 567cc5b, whose decks differ from 663d661 only in comments), both run with `signoff sim` at each corner, one thread, mismatch samples left out except in preamp_offset (20 samples, fixed seed).

| Figure | Corner | Before | After |
|---|---|---|---|
| preamp_ac.gain_db | tt | 14.949 | 14.949 |
| | ss_hot | 14.791 | 14.791 |
| | ss_cold | 15.729 | 15.729 |
| | ff_cold | 15.022 | 15.022 |
| preamp_noise.vn_uvrms | tt | 4.78 | 5.05 |
| | ss_hot | 8.24 | 7.86 |
| | ss_cold | 4.22 | 4.24 |
| | ff_cold | 4.12 | 4.49 |
| stability.a1_pm_deg | tt | 63.78 | 65.14 |
| | ss_hot | 68.05 | 70.70 |
| | ss_cold | 78.21 | 81.55 |
| | ff_cold | 61.84 | 62.70 |
| stability.a1_cm_pm_deg | tt | 83.16 | 83.18 |
| | ss_hot | 85.06 | 85.09 |
| | ss_cold | 84.02 | 84.10 |
| | ff_cold | 80.66 | 80.70 |
| startup.cm_err_mv | tt | 10.57 | 10.57 |
| | ss_hot | 12.35 | 12.36 |
| | ss_cold | 25.79 | 23.95 |
| | ff_cold | 7.44 | 7.44 |
| startup.preamp_dm_mv | tt | -0.63 | 2.41 |
| | ss_hot | 1.38 | 0.45 |
| | ss_cold | -0.24 | 1.24 |
| | ff_cold | 1.48 | 2.02 |
| isolation.edge_delay_ns | tt | 7.80 | 7.80 |
| isolation.settle_margin_ns | tt | 377.6 | 373.5 |
| isolation.charge_diff_uv | tt | 8.36 | 8.03 |
| isolation.floor_uv | tt | 0.349 | 0.005 |
| isolation.scale_uv | tt | 29.79 | 29.56 |
| isolation.edge_delay_ns | ss_hot | not run | 11.61 |
| isolation.settle_margin_ns | ss_hot | not run | 371.6 |
| isolation.charge_diff_uv | ss_hot | not run | 0.62 |
| isolation.floor_uv | ss_hot | not run | 0.210 |
| isolation.scale_uv | ss_hot | not run | 26.70 |

The OTA loop figures of stability, g1_headroom and preamp_offset (3 sigma of 20 samples) read the same before and after at every corner, because neither change reaches a DC operating point or the modulator copies.

preamp_noise moves by more than a tenth of its 5 uVrms limit at ff_cold (+0.38 uVrms) and crosses the limit at tt. The amplifier share rises at tt from 4.64 to 4.95 uVrms while the junction share falls from 1.15 to 1.04 uVrms. The pad causes all of it: the deck of commit c0e11ea with only the pad added, run in ngspice outside signoff, reads 5.055 uVrms at tt and 7.855 uVrms at ss_hot, the same as with int1_sc as the load.

## Run cost

The pad on MIC raises the cost of the whole-circuit and core runs. The cause has not been traced. The bond wire between the capsule's 5 pF and the die's capacitance at MIC forms a resonance near 2 GHz with little damping, which the time step may follow.

| Bench | Corner | tran_points before | tran_points after | Wall minutes before | Wall minutes after |
|---|---|---|---|---|---|
| startup | tt | 15669 | 16620 | 1.2 | 1.3 |
| | ss_hot | 15482 | 16384 | 1.3 | 1.7 |
| | ss_cold | 15501 | 16339 | 1.5 | 1.5 |
| | ff_cold | 18561 | 19873 | 3.0 | 2.2 |
| isolation, all three runs | tt | 55033 | 97551 | 7.7 | 14.0 |
| isolation, all three runs | ss_hot | not run | 97156 | not run | 14.2 |

isolation now misses isolation_cost at tt (97551 against at most 69000) and at ss_hot. isolation was not run at ss_cold and ff_cold, nor before the change at ss_hot. Wall minutes are for one thread on a shared machine, and the isolation figure covers both the floor run and the scale run.

## Distortion run

With int1_sc and clkgen as its load, preamp_thd at tt did not finish within its 8-minute time-out under `signoff sim`. An ngspice run of the deck that signoff wrote, started on its own at tt to find the cost, had not finished when it was stopped after 52 minutes, against 2.2 minutes for the earlier copy of the load (324673 points). No thd_dbc, drift_v_per_s, mic_mvpp or tran_points exists yet for the new load at any corner. The figures of the earlier load, at commit c0e11ea, are below for reference.

| Corner | thd_dbc | drift_v_per_s | tran_points | Wall minutes |
|---|---|---|---|---|
| tt | -62.68 | 0.0034 | 324673 | 2.2 |
| ss_hot | -42.73 | 0.0359 | 334143 | 2.5 |
| ss_cold | -55.91 | 0.0017 | 287547 | 2.4 |
| ff_cold | -55.68 | -0.0006 | 349452 | 2.7 |

The earlier deck with only the pad added did not finish within its 8-minute time-out at tt either (a `signoff sim` run on the merged preamp). preamp_thd therefore keeps the earlier stand-in of int1's sampling input, clocked by bench phases, and the capsule straight on MIC, and the figures above stand for it. The cost of the pad and of the clocked load has to come down before either can go into the distortion run, for example by finding which node sets the time step.

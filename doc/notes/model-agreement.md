# Model agreement with the transistors

The specification's model row asks that the model's fundamental agree with the transistors' within 0.3 dB. The converter bench prints that difference as converter.model_err_db, the model's level_dbfs less the transistors' level_dbfs, both in dBFS at the tone after the same sinc3 of length 16 and the same 256-point DFT over the last 256 of 320 cycles.

## How the bench gets it

The converter is a command bench, `python3 benches/converter.py`, which lists every leaf block in `cell`. It writes the converter deck (benches/converter.sp, unchanged) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and starts its transient in ngspice with one thread. While the transient runs, the bench makes the model's short block runs at the same corner, one at a time:

| Run | Gives |
|---|---|
| MIM values of each size | Cs1, Ci1, Cr, Cs2, Cd2, Ci2 with the netlist's plates |
| preamp_noise set-up with its control replaced, MIC pad left out | DAC level (op), gain at 1 kHz and pole (AC), the capsule's transfer onto MIC at 10 kHz |
| ota_gain and stability decks as they stand | OTA gain, crossover of each integrator's loop in PH2 |
| comparator_small with a staircase | comparator offset and hysteresis |

The preamp's .noise runs, preamp_thd and the sampled noise of PH2 are not run. Their parameters are written as zero and noise_on as 0, so the model's 320-cycle run is noiseless and draws no random number. The bench prints this line with the run. The supply terms are zero as well, because the converter deck has no supply ripple. The model's MIC amplitude is the deck's source amplitude (179.5 mV) times the capsule's transfer, and the tone starts where the deck's source starts (14 us), counted in clock steps from the first rise of CLK to the preamp sample 3 ns before each fall of CLK. The model's bits are read one step late, as DOUT is read at the next rise of CLK. The parameters never come from the converter's own transient.

The block runs take 40 to 60 s. The bench also prints the model's block figures (model_preamp_gain_db, model_mic_transfer and the rest), model_mic_mvpp, model_gain_10k_db and model_level_dbfs, and every figure of the former deck and post script under its old name.

## Results

The tt run used commit 67f41cc of this branch, and the ss_hot and ff_cold runs commit 6a82e60, which differs only in the printing of the deck's meas results and in the check for a stream without a tone. ss_cold was not run. Each ran `signoff sim signoff/mic_frontend.toml converter --corner CORNER -j 1 --out build/runs/conv_CORNER`. The core cells (int1_sc, ota, comparator, clkgen, outdrv) were extracted layout, and g1, a1, prefb, int2_sc and decap schematics. The machine was busy with six to ten other simulations, so the wall times are loaded times.

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| model_err_db | +0.0205 | +0.0514 | +0.0212 | model against extracted core, schematic preamp |
| level_dbfs | -3.0671 | -3.1684 | -3.0022 | extracted core, schematic preamp |
| model_level_dbfs | -3.0466 | -3.1170 | -2.9810 | model |
| err_db | -0.0182 | -0.0165 | -0.0266 | extracted core, schematic preamp |
| mic_mvpp | 100.058 | 99.988 | 100.017 | extracted core, schematic preamp |
| model_mic_mvpp | 100.033 | 99.944 | 99.981 | model, from the AC run's capsule transfer |
| gain_10k_db | 15.008 | 14.911 | 15.085 | extracted core, schematic preamp, sampled output over MIC |
| model_gain_10k_db | 15.024 | 14.963 | 15.095 | model, AC gain at 1 kHz with its pole |
| tran_points | 231823 | 219546 | 244468 | extracted core, schematic preamp |
| idd_ua | 542.46 | 532.01 | 551.37 | extracted core, schematic preamp |
| wrong_decisions | 0 | 1 | 0 | extracted core, schematic preamp |
| Wall time of the bench | 28.4 min | 29.7 min | 42.5 min | |
| Block runs and model | 39 s | 42 s | 60 s | |

Every transistor figure equals the one of the deck bench in a CI run of the base commit ddb2424 made the same afternoon (at tt level_dbfs -3.0671, err_db -0.0182, tran_points 231823, idd_ua 542.458; at ss_hot -3.1684, -0.0165, 219546, 532.005; at ff_cold -3.0022, -0.0266, 244468). That CI run's converter took 32.2 minutes at tt, 28.6 at ss_hot and 35.2 at ff_cold, with six simulations of the sign-off beside it. So the command bench leaves the transient as it was, and the block runs beside it do not lengthen the bench by more than the load scatter. The ff_cold run here shared the eight cores with a second CI run and three other simulations, and its 42.5 minutes came within 2.5 minutes of the bench's 45-minute time-out.

Each difference splits into four parts, in dB:

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| MIC amplitude, model's AC transfer against the transient | -0.002 | -0.004 | -0.003 |
| Preamp gain at 10 kHz, AC run in PH1 against the sampled output of the transient | +0.016 | +0.052 | +0.010 |
| Model's own conversion, its level against its own expected level | -0.012 | -0.013 | -0.012 |
| Transistors' own conversion (err_db), taken out | +0.018 | +0.017 | +0.027 |
| Sum, model_err_db | +0.020 | +0.051 | +0.021 |

The largest part is the preamp's gain, which the AC run reads above the transient's sampled output. A likely cause, not traced further here, is that the AC run holds int1_sc in PH1, while in the transient A1 recharges Cs1 from the DAC level in every PH1 and the sample keeps what is left of that step. The model leaves this kick residue out (see the note on the real-number model, Parameters), and a slower A1 at ss_hot would leave more of it. The part uses a sixth of the window at ss_hot.

The model bench itself is unchanged by the split of the extraction into block functions: at tt it printed the same parameter file as the CI run of the base commit, and sndr_db 67.54, sqnr_m6_db 74.48, sqnr_m4_db 75.50, sqnr_m3_db 75.49 and psr_db 52.06 (`signoff sim signoff/mic_frontend.toml model --corner tt -j 1 --out build/runs/model_tt`, 310 s).

## Planted fault

tests/faults/model_preamp_gain_one_output.patch reads the model's preamp gain from one output to ground, v(OUTP) / v(MIC), where the differential output is meant. The [[fault]] entry aims it at model_agreement. A copy of the worktree at commit 67f41cc outside the repository, with the patch applied, ran the bench at tt (`signoff sim signoff/mic_frontend.toml converter --corner tt -j 1 --out build/runs/fault_tt` in the copy). It printed model_preamp_gain_db 9.008 against 15.028, model_level_dbfs -9.067 and model_err_db -6.00 dB, so model_agreement missed, while every transistor figure stayed as without the fault. The run took 29.5 minutes.

Because the fault changes only the model, all of its cost is the converter's transient, which signoff reruns for the faulted copy at every corner of the row: four runs of 28 to 43 minutes each on a loaded machine, one ngspice thread each, plus up to a minute of block runs beside each.

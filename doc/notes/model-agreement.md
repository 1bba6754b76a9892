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

The block runs take about 40 s. The bench also prints the model's block figures (model_preamp_gain_db, model_mic_transfer and the rest), model_mic_mvpp, model_gain_10k_db and model_level_dbfs, and every figure of the former deck and post script under its old name.

## Results

Each run used `signoff sim signoff/mic_frontend.toml converter --corner CORNER -j 1 --out build/runs/conv_CORNER` on commit 67f41cc of this branch (the deck and the model are those of 364e303, which adds only the printing of the deck's meas results). The core cells (int1_sc, ota, comparator, clkgen, outdrv) were extracted layout, and g1, a1, prefb, int2_sc and decap schematics. The machine was busy with eight to ten other simulations, so the wall times are loaded times.

| Figure | tt | Source |
|---|---|---|
| model_err_db | +0.0205 | model against extracted core, schematic preamp |
| level_dbfs | -3.0671 | extracted core, schematic preamp |
| model_level_dbfs | -3.0466 | model |
| err_db | -0.0182 | extracted core, schematic preamp |
| mic_mvpp, model_mic_mvpp | 100.058, 100.033 | transistors, model (AC run) |
| gain_10k_db, model_gain_10k_db | 15.008, 15.024 | transistors sampled, model (AC run at 1 kHz and its pole) |
| tran_points | 231823 | extracted core, schematic preamp |
| idd_ua | 542.46 | extracted core, schematic preamp |
| Wall time of the bench | 28.4 min | |
| Block runs and model | 39 s | |

Every transistor figure at tt equals the one of the deck bench in a CI run of the base commit ddb2424 made the same afternoon (level_dbfs -3.0671, err_db -0.0182, tran_points 231823, idd_ua 542.458), whose converter took 32.2 minutes at tt with six simulations of the sign-off beside it. So the command bench changed nothing of the transient.

The difference at tt splits into four parts, in dB:

| Part | dB |
|---|---|
| MIC amplitude, model's AC transfer against the transient | -0.002 |
| Preamp gain at 10 kHz, AC run in PH1 against the sampled output of the transient | +0.016 |
| Model's own conversion, its level against its own expected level | -0.012 |
| Transistors' own conversion (err_db), taken out | +0.018 |
| Sum, model_err_db | +0.020 |

The model bench itself is unchanged by the split of the extraction into block functions: at tt it printed the same parameter file as the CI run of the base commit, and sndr_db 67.54, sqnr_m6_db 74.48, sqnr_m4_db 75.50, sqnr_m3_db 75.49 and psr_db 52.06 (`signoff sim signoff/mic_frontend.toml model --corner tt -j 1 --out build/runs/model_tt`, 310 s).

## Planted fault

tests/faults/model_preamp_gain_one_output.patch reads the model's preamp gain from one output to ground, v(OUTP) / v(MIC), where the differential output is meant. The [[fault]] entry aims it at model_agreement.

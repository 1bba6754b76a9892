# Long transistor record

## What is run

`make long` runs two benches of benches/converter_long.toml at tt, one after the other on one thread:

- converter_long: benches/converter_long.sp, the whole circuit (extracted core, schematic preamp, int2_sc and decap) over 4400 cycles of a 10 kHz tone at 100 mVpp on MIC, Gear integration at reltol 1e-3 as in the converter bench. The tone starts at INIT's release (14 us), and the record is the last 4096 bits, which start 108 us after the release. benches/converter_long_post.py reads the bits at each CLK rise and prints the SNDR of the record in 20 kHz (Hann window, the tone's five bins against the rest of bins 1 to 32, after the mean is removed), the same figure with the band counted from bin 2, the level, and the drift of MIC and of the preamp's differential output over the record (a least-squares fit of an offset, a slope and the tone's first three harmonics).
- model_long: benches/converter_long_model.py, the model's block runs at the corner (the model bench's runs, with noise and distortion), then the model on the same stimulus (the long deck's source through the capsule's transfer onto MIC, from the same step), read through the same post function: eight records with noise seeds 1 to 8, and one with every noise term off.

The configuration repeats the sign-off configuration's library and drawn cells instead of including it, because the sign-off configuration's patience (3) may not be set again by a file that includes it, and the transistor run needs a time-out of hours (patience 30, 15 hours). Until commit 66f2e89 the long configuration included the sign-off configuration and set its own patience, so `make long` stopped with "patience is already set" from commit 9898233 on.

## Why the band is also counted from bin 2

A record of 4096 bits has bins 625 Hz apart. The Hann window's main lobe about DC spans bins 0 and 1, so bin 1 gathers, beside the in-band noise near 625 Hz, any drift or wander of the stream below the band. From bin 2 up nothing below 625 Hz reaches through the main lobe. The post's test with a ramp of 2 mV over the run reads 57.3 dB over the whole band and 69.9 dB from bin 2, against 76.4 dB for both without the ramp.

## The record's own spread

A single record of 4096 bits at this tone is not a stable figure even for an ideal loop. The tone makes exactly 16 cycles in the record, so the quantization noise of the second-order loop is tonal, and which of its lines fall in band moves with the loop's state. model/loop.py's ideal loop (`loop.modulate` with Cr/Ci1 = 2.5e-3) at -3.07 dBFS, with the tone's phase moved by 0 to 0.15 of a clock cycle in 16 steps, read through the same function (`converter_long_model.record_sndr`), gives 73.5 dB on average over the whole band, 64.7 to 78.4 dB, and 74.2 dB from bin 2, 71.0 to 78.4 dB (run in Python on commit 4775419, not kept as a bench). The model with every noise term off moves from 72.0 to 77.2 dB when the tone's onset moves by 0.04 of a cycle.

## The model on the long stimulus

`signoff sim benches/converter_long.toml model_long --corner tt` on commit 4775419 (the model's block runs from the extracted comparator, int1_sc and ota and the schematic a1, g1, int2_sc and prefb), MIC 100.03 mVpp, level -3.07 dBFS:

| Seed | SNDR, dB | From bin 2, dB |
|---|---|---|
| 1 | 64.92 | 74.55 |
| 2 | 71.20 | 71.92 |
| 3 | 74.72 | 74.81 |
| 4 | 73.99 | 76.19 |
| 5 | 65.76 | 72.58 |
| 6 | 71.64 | 71.70 |
| 7 | 73.48 | 73.69 |
| 8 | 73.84 | 73.85 |
| Mean | 71.19 | 73.66 |
| No noise | 74.68 | |

The two low records (seeds 1 and 5) carry their extra noise in bin 1, as the ideal loop does at some of its phases, so the loop's own low-frequency pattern can put it there as well as the preamp's flicker and junction terms; these runs do not tell the two apart. From bin 2 the eight records lie within 4.5 dB of each other.

The model's peak SNDR at tt (the row model_sndr, 67.60 dB in the CI of 4775419, whose circuit is the one the long record runs) is lower than this mean because it is read at a tone of 1.13 kHz over 65536 bits, where the preamp's second to fifth harmonics all fall in band; at 10 kHz only the second harmonic, at the band's edge, does. The model bench's level sweep puts its peak at -12 dBFS at tt in that run for the same reason.

## Drift on the converter's own record

The converter bench's 320-cycle run saves MIC and the preamp's outputs over its whole 128 us, so the long post's drift fit can be read on its record (28 to 128 us, one period of the tone; a half period leaves the slope and the tone too alike to fit apart). On the tt waves of the CI of 4775419 (reltol 1e-3) and on a copy of the same composed deck with reltol 5e-4, run in ngspice directly (352,180 points in 49.7 minutes, against 244,194 points at 1e-3):

| reltol | MIC mean, mV | MIC drift, V/s | MIC, mVpp | Preamp output mean, mV | Preamp drift, V/s |
|---|---|---|---|---|---|
| 1e-3 | -2.118 | -0.97 | 100.03 | 1.328 | -5.5 |
| 5e-4 | -2.098 | -0.31 | 100.03 | 1.478 | +1.1 |

Halving reltol moves both drifts by more than their size, so neither is converged, and the run shows no drift of about 1 V/s that belongs to the circuit. On the CI's tt waves MIC steps from -0.03 mV to -2.08 mV within 4 ns of INIT's release, the charge that the INIT switch's channel gives back as it turns off, and sits at -2.04 mV 0.2 us later with the tone taken out, near the record's mean of -2.12 mV. With MIC's leak of some tens of picosiemens on its 5 pF (the note on G1's window design gives 25.3 pS at 85 C) that step would decay over a fraction of a second, at about 0.01 V/s. A drift of 1 V/s at MIC would be a ramp of about 9 mV at the modulator's input over a 4096-bit record, which the post's test with a 2 mV ramp shows would cost the band from bin 1 far more than the band from bin 2; the long record reads both.

## The transistor record

Not recorded. Three starts of `make long` at tt have ended before a record of 2048 bits or more:

| Commit | Started beside | Checkpoints written | Ended |
|---|---|---|---|
| 66f2e89 | other simulations | none (no checkpoints before 09eed91) | by a kill after 70 minutes |
| 09eed91 | CI runs and copies of the converter deck | 400 cycles after 47 minutes, 800 after 94, 1200 after 134, 1600 after 175 | by a restart of the machine, which also lost its run folder |
| a4c6179 | two clean-clone CI runs | 400 cycles (308,563 accepted points, 771 a cycle) after 2 h 14 min | by a kill at 2 h 24 min |

The deck writes its bits and its MIC and preamp waves so far every 400 cycles, and the post reads a run that ended early over the last N bits (`--record N`, whole periods of the tone and at least 2048 bits). A record of 2048 bits with the record starting after the input has settled needs the checkpoint at 2400 cycles. The third start ran about 2.6 times slower a point than the second, with two CI runs and up to twelve simulations on the eight cores for its first hour, so at its pace the 2400-cycle checkpoint lay about ten hours out, and it was ended to give the CI run beside it the machine.

The checkpoint at 1600 cycles of the second start, read with the project's post functions over its last 1280 bits (five tone periods, shorter than the post's own minimum, so not a figure of the project), gave 56.9 dB over the whole band and 70.2 dB from bin 2 at -3.06 dBFS. The model on the same stimulus over 2400 cycles and 2048 bits (`signoff sim benches/converter_long.toml model_long --corner tt --at cycles=2400 --at record=2048` on commit 7f0b6d0, whose circuit is that of a4c6179) read 70.96 dB on average over eight seeds (58.90 to 75.03 dB), 73.73 dB from bin 2 (69.49 to 77.00 dB) and 75.94 dB with every noise term off. The run folders of both were lost with the machine's restart, so these figures are kept here only as they were read then.

The record needs about six hours at tt on an idle machine and has not yet been given them; pending converter_long keeps it open.

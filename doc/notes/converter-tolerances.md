# Converter tolerances

## Choice

The converter deck runs at ngspice's default tolerances (reltol 1e-3, trtol 7) with a 2 ns step limit, Gear integration and abstol 1e-13. The earlier setting, reltol 2e-3 with trtol 15, moved err_db by 0.33 dB against the defaults (design review, Review of the first landing, finding 25), and in 120-cycle copies of the deck it left the comparator's latch and the SR latch flipping inside single 2 ns steps. Under the trapezoidal rule such flips remained at the default tolerances, and Gear integration removed them (see the note on comparator decisions against the sign of int2, section on latch flips under trapezoidal steps). At ss_hot on the extracted core the trapezoidal run stopped at 9.64 us with "Timestep too small" at node VSS, and so did a copy with gmin 1e-14, while copies with Gear integration or with abstol 1e-13 ran through that point.

The tolerance is a deck parameter (`tolerance`), so you can run the convergence check with `--at tolerance=5e-4`. At tt that run takes more than the bench's 30-minute time-out on a loaded machine, so the check below ran the same deck in ngspice directly.

## Convergence check

The rule is that err_db at tt moves by less than 0.05 dB when reltol is halved. All runs below are at tt, on the double-tail comparator with the input stage on a delayed copy of CMP, with G1's previous clamp (see the note on the converter stopping during G1's start-up). They ran through `signoff sim` with a scratch bench of 30 minutes, one ngspice thread, next to other simulations on the machine.

| reltol | err_db | lag_cycles | idd_ua | mic_mvpp | tran_points | Wall minutes |
|---|---|---|---|---|---|---|
| 1e-3 | -0.018 | 2.95 | 427.8 | 96.52 | 242,870 | 23.4 |
| 5e-4 | none | | | | | over 30, stopped by the time-out |

The check was not met on that circuit, because the run at 5e-4 did not finish within 30 minutes. For comparison, the comparator version just before (the same double tail with one clock for both stages) read err_db -0.022 at reltol 1e-3 (240,420 time points, 21.2 minutes), 0.004 dB from the final version.

On the merged circuit (G1 with a pd2nw stack upwards and one pw2nd downwards, A1's tail cascode, the inverter-chain driver), the check was run again at tt. The run at 1e-3 went through `signoff sim`; the run at 5e-4 was an ngspice run of the same deck with only the tolerance changed, and the converter post script read its waves. Both shared the machine with six other simulations.

| reltol | err_db | lag_cycles | wrong_decisions | int1_int2 | int1 fit residual, mV rms | tran_points | Wall minutes |
|---|---|---|---|---|---|---|---|
| 1e-3 | -0.026 | 2.99 | 16 | -2.41e-3 | 1.28 | 229,680 | about 21 |
| 5e-4 | -0.030 | 3.00 | 3 | -2.59e-3 | 0.06 | 313,569 | about 24 |

err_db moves by 0.004 dB, so the conversion figure is converged at 1e-3 by the rule above. The decision count and the fitted resonator coefficient are not: at 1e-3 the loop overloads at tt between 60 and 84 us (see the note on converter decisions and integrator swing at the corners), and at 5e-4 it does not. The deck stays at 1e-3, because at 5e-4 a loaded CI machine would bring the run close to its 30-minute time-out.

The deck now costs about 760 accepted time points a cycle, against about 280 at the old setting, so the converter takes about 23 minutes at tt where the architecture aims at 10. Nothing was done yet to make the circuit cheaper to simulate. The note on whole-circuit run time puts most of these points on the supply ring after each clock edge.

## With Gear integration

On the extracted core with the int1_sc, OTA and comparator routes mirrored, the converter deck at tt with Gear integration was run in ngspice directly at both tolerances, and the converter post script read the waves.

| reltol | err_db | lag_cycles | wrong_decisions | int1_int2 | int1 fit residual, mV rms | tran_points | Wall minutes |
|---|---|---|---|---|---|---|---|
| 1e-3 | -0.0226 | 2.98 | 0 | -3.59e-3 | 0.050 | 214,856 | 25.6, beside two to four other runs |
| 5e-4 | -0.0222 | 2.98 | 0 | -3.32e-3 | 0.055 | 313,482 | 39, beside five other runs |

err_db moves by 0.0004 dB and the decision count not at all, so both are converged at 1e-3. The fitted resonator coefficient moves by 8%, so it is not. The run at 5e-4 took longer than the bench's 30-minute time-out, which is why it ran outside `signoff sim`.

The deck costs about 25 minutes at tt on a quiet machine, whatever the integration: a 14 us copy took 166 s with Gear and abstol 1e-13, 162 s with Gear alone and 172 s with the trapezoidal rule (20,546, 20,652 and 21,802 time points). A 30 ohm resistor between the driver and the DOUT pad left it at 175 s. Beside seven other simulations on eight cores the whole deck ran past 30 minutes at three corners, so CI runs the sign-off on six cores.

## Figures at ff_cold

The same deck at ff_cold, reltol 1e-3, finished in 25.2 minutes (239,990 time points), inside its 30-minute limit.

| Figure | tt | ff_cold |
|---|---|---|
| err_db | -0.018 | -0.026 |
| lag_cycles | 2.95 | 2.98 |
| idd_ua | 427.8 | 432.0 |
| mic_mvpp | 96.52 | 97.71 |
| wrong_decisions | 3 | 7 |
| int1_vin | 0.4992 | 0.4992 |
| int1_bit | -0.2000 | -0.2001 |
| int1_int2 | -2.467e-3 | -2.606e-3 |
| int2_int1 | 0.2498 | 0.2497 |
| int2_bit | -0.1002 | -0.1005 |
| tran_points | 242,870 | 239,990 |
| Wall minutes | 23.4 | 25.2 |

On the merged circuit the deck was run at all four corners; the note on converter decisions and integrator swing at the corners has those figures.

## Long run

benches/converter_long.sp is the converter deck over a long run with only DOUT, the supply current, MIC and the preamp's outputs saved, and benches/converter_long_post.py prints the SNDR of the last 4096 bits in 20 kHz (long_sndr_db, Hann window, the tone's five bins against the rest of the band after the mean is removed). The note "Long transistor record" has its length, its configuration and its runs.

# Converter decisions and integrator swing at the corners

## What failed

The converter, run with `signoff sim` at the four corners on the merged circuit (double-tail comparator, G1 with a pd2nw stack upwards and one pw2nd downwards, A1's tail cascode, the inverter-chain driver), meets the conversion row everywhere but still makes decisions against the sign of int2, and its fitted resonator coefficient misses its 5% window at three corners.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | -0.026 | -0.017 | 0.017 | 0.008 |
| lag_cycles | 2.99 | 3.01 | 1.76 | 1.53 |
| idd_ua | 418.9 | 417.6 | 408.0 | 428.9 |
| mic_mvpp | 96.5 | 94.8 | 96.3 | 97.7 |
| wrong_decisions | 16 | 4 | 6 | 15 |
| int1_int2 (design -2.5e-3) | -2.41e-3 | -3.08e-3 | -2.79e-3 | -2.27e-3 |
| int1_fit_rms_mv | 1.28 | 0.09 | 0.12 | 0.22 |
| int1, largest sample a side at the end of PH2, mV | 721 | 354 | 415 | 366 |
| int2, largest sample a side at the end of PH2, mV | 815 | 182 | 422 | 267 |
| tran_points | 229680 | 220960 | 212670 | 230300 |

The other fitted coefficients (int1 against its input and the bit, int2 against int1 and the bit) stay within 0.3% of design at every corner. At tt the loop overloads between 60 and 84 us, with int2 swinging from rail to rail, and recovers by 92 us. The fit residual at tt is ten times that of the other corners for this reason.

The run that the design review asks for under its finding 7, the converter at ss_cold with 165 mV at the source (-0.99 dBFS, 0.89 of full scale by the run's own expected level), read err_db -0.015, 2 decisions against int2, int1 at 476 mV and int2 at 728 mV a side at the end of PH2. int2 is far past the OTA's linear 0.35 V a side, and so is int1 at every corner.

## Cause

Not found, and partly numerical: at tt with reltol halved to 5e-4 the same deck made 3 decisions against int2, with no overload and a fit residual of 0.06 mV (see the note on converter tolerances). The comparator meets its own check on bouncing rails at every corner, with no wrong decision and 2.2 to 4.1 ns to decide 1 mV, so the wrong bits come from the whole circuit, where Y was seen to change at the fall of CMP on clear inputs (see the note on comparator decisions against the sign of int2). Each wrong bit pushes both integrators the wrong way, and a run of them can overload the loop, as at tt. The swing of int1 and int2 beyond the plan's figures may follow from the same bits. The resonator coefficient comes from a 5 fF Cr whose switch junctions and wire load are a large part of it, so it follows the MIM and junction corners.

## Fix

Open. The rows converter_decisions and int1_resonator_gain stay in the pending list, and so does the integrator swing. The wave files of these runs were read with a short script that sampled both outputs of each integrator 5 ns before each rise of CMP, from 20 us on.

## On the extracted core

With int1_sc, ota, comparator, clkgen and outdrv simulated from their extracted layouts (commit 9b77717, `signoff sim signoff/mic_frontend.toml converter --corner tt`), the converter at tt read err_db -0.020, idd_ua 423.6, lag_cycles 2.97, 229,370 time points, and 12 decisions against the sign of int2. The loop no longer overloads: int1 peaks at 493 mV and int2 at 415 mV a side. The fitted int1_int2 coefficient reads -2.96e-3, 18% above design, because the extracted wiring and the MIM extraction (see the pending item on MIM extraction) add to the 5 fF Cr. The other four coefficients stay within 0.3% of design.

A run that saved the comparator's inner nodes over 120 cycles, to find why Y changes at the fall of CMP, stopped at its first line because the saved node names did not exist in the netlist. It was not repeated.

## With Gear integration and the mirrored core

With the converter deck on Gear integration (see the note on comparator decisions against the sign of int2, section on latch flips) and int1_sc, the OTA and the comparator drawn with mirrored halves, the deck was run at each corner in ngspice directly, outside `signoff sim`, and the converter post script read its waves.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | -0.023 | -0.018 | 0.047 | -0.024 |
| lag_cycles | 2.98 | 2.97 | 3.18 | 2.98 |
| mic_mvpp | 96.5 | 94.8 | 96.4 | 97.7 |
| wrong_decisions | 0 | 2 | 3 | 0 |
| int2 at the strobe in those cycles, mV | | -1.66, -3.41 | -3.45, -1.11, -1.01 | |
| int1_int2 (design -2.5e-3) | -3.59e-3 | -3.58e-3 | -3.49e-3 | -3.08e-3 |
| int1_fit_rms_mv | 0.050 | 0.040 | 0.074 | 0.054 |
| tran_points | 214,856 | 193,968 | 204,445 | 233,551 |
| Wall minutes, beside two other runs | 25.6 | 23.7 | 25.0 | 27.2 |

The loop no longer overloads at any corner, and the fit residuals are under 0.1 mV. The decisions left against the sign of int2 all lie within 3.5 mV of zero, and at both slow corners int2 was negative while the bit was high. Before the comparator was mirrored, the three misses at ss_hot (the tree of commit 9aa7801 with Gear integration) were all of the other sign, at 1.26, 1.58 and 2.94 mV. This points at a comparator offset of about 3 mV in the loop at the slow corners that follows the layout, which comparator_small, with its own source, does not show. The converter_decisions row stays in the pending list, and so does int1_resonator_gain, whose fitted coefficient stays about 40% above design.

## With the KLU solver

The same deck on the KLU solver (see the note on whole-circuit run time) gave these figures. tt and ss_cold were run in ngspice directly, ss_hot and ff_cold with `signoff sim signoff/mic_frontend.toml converter --corner ss_hot,ff_cold --samples 0`, all on commit 7b82907.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | -0.0225 | -0.0177 | -0.0386 | -0.0243 |
| lag_cycles | 2.98 | 2.98 | 1.60 | 2.98 |
| wrong_decisions | 0 | 2 | 0 | 0 |
| int1_int2 (design -2.5e-3) | -3.45e-3 | -3.68e-3 | -3.42e-3 | -3.23e-3 |
| tran_points | 214,663 | 193,860 | 204,645 | 235,628 |

At ss_hot the two misses were at +1.76 mV with the bit low and at -3.06 mV with the bit high, so they are of both signs, and each repeated the bit of the cycle before. Other decisions of that run were right at -1.60 mV against a high bit before and at +2.27 mV against a low bit before, so a plain offset or a plain hysteresis does not explain them either. At ss_cold the run wrote every accepted point, and the comparator decided right down to -0.52 mV at the strobe. In that run int2 moved by 0.3 to 0.5 mV in the 3 ns before the strobe, as PH1 opens onto the second integrator's neighbours.

The earlier reading of a 3 mV offset that follows the layout does not hold: with the sparse solver the misses at ss_cold were 3, with KLU none, and the misses at ss_hot changed sign. The errors are of the order of the disturbance on int2 at the strobe and of the comparator's memory of its last decision at ss_hot. The row stays in the pending list.

## The misses at ss_hot are numerical

A copy of the ss_hot run (the deck of commit 7b82907, on KLU) wrote every accepted point of the comparator's inner nodes, the SR latch and the phases. It repeats the two misses of the CI run. In the miss at 103.805 us int2 reads +1.69 mV at the strobe and stays between +1.18 and +1.90 mV while the comparator works. The input stage does its job: DI2 stays above DI1 by 1.5 mV at 2.7 ns, 12 mV at 4.9 ns and 16.6 mV at 6 ns after the strobe, and the latch outputs follow it, OUTP 5 mV above OUTN at 6.07 ns, which is the right decision.

The next accepted point is 1.64 ns later, and there OUTP - OUTN reads -171 mV. The points after it alternate in sign (+67, -37, +21, -13, +17 mV over 1 ns steps) until the step shrinks at 13.5 ns and the latch settles low, against int2. The other miss at 119.04 us has the same pattern from -3 mV at 5.33 ns (-47, +236, -124, +101, -80, +68, -65, then high). A regenerating latch is an unstable mode with a time constant of about 0.15 ns; Gear's backward differences applied with a step of about ten time constants damp it with a sign change each step, so the step, not the circuit, picks the bit. The step is long there because the outputs creep up smoothly until regeneration starts, so nothing warns the error control in advance. A correct decision of the same run (112.399 us, -5.2 mV) took steps of 1.1 to 1.2 ns at the same moment and came out right only because its imbalance was larger.

With the sparse solver at the same corner the misses fell on other cycles, and with KLU at ss_cold on none, which fits a numerical cause that depends on where each step lands. Physically, 5 mV of imbalance at the onset resolves in about 0.9 ns.

The fix that the circuit can carry is to enable the double-tail comparator's latch stage on a clock edge of its own, a few nanoseconds after the input stage starts, where today its tail switches on with CMPB at the start of integration and the latch starts by itself once DI1 and DI2 have fallen far enough. A latch that starts on an edge starts where the step is short anyway, and from a larger imbalance. A tighter reltol or a smaller step cap everywhere would cost more than the converter's 30-minute time-out allows. The row stays pending.

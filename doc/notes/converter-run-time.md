# Whole-circuit run time

## What failed

The first whole-circuit runs (startup and converter at tt) took about 60 s of CPU for each microsecond simulated, so the 320-cycle converter run would have needed about two hours against its 10-minute ceiling. Later, with the time step fixed, the converter aborted at tt during the supply ramp with "Timestep too small" at G1's clamp diode diode_pd2nw_05v5.

## Cause

Three things added up.

- The clock source drove its 2 nH pad with no resistance. The pad inductance and the 2 pF pad capacitance rang at about 2.5 GHz without damping, so every time step stayed near 50 ps for the whole run.
- clkgen and outdrv made their delays from 45 dlygate4sd3_1 cells. They held about 520 of the 760 transistors of the whole circuit, and every time point paid for them.
- The supply ring after each clock edge (2 nH against the decoupling) sets about 800 time points per cycle at the default tolerances.

The abort came from the KLU solver. Under the ngspice compatibility mode that signoff selects for SKY130 (`ngbehavior=hsa`), KLU failed on the clamp diodes during the ramp, while the default sparse solver ran through. Runs in ngspice directly without signoff's start-up file did not show it.

## Fix

- The benches drive CLK from a 50 ohm source, as a microcontroller pin would.
- clkgen and outdrv now make their delays with res_high_po and cap_mim_m3_1 RC sections, each followed by a buf_1. clkgen_check still meets its figures: non-overlap 7.0 ns at tt, 4.9 ns at ff_cold, 12.7 ns at ss_cold, and a driver delay of 7.7 to 8.1 ns at tt, 5.6 ns at ff_cold and 11.1 to 12.3 ns at ss_cold.
- The converter and startup decks set `reltol=2e-3 trtol=15`. This brings a cycle from about 800 to about 280 time points. The decks use the default solver.

## Time-out in CI with Gear integration and the mirrored core

### What failed

The clean-clone CI run of commit 030c27b, with the sign-off on six cores, stopped all four converter runs at their 30-minute time-out, so the converter rows gave no figure and the sign-off failed. The same deck had finished in ngspice directly in 23.7 to 27.2 minutes with two other runs beside it (see the note on converter decisions and integrator swing at the corners), and the CI run of e4d9601, with the trapezoidal rule and the routes not yet mirrored, finished in at most 25.3 minutes with eight runs on eight cores.

### Cause

Not found. A 14 us copy at tt cost within 4% under either integration and with or without abstol 1e-13, so neither change alone explains a slowdown of a fifth or more under load. The accepted time points fell (214,856 at tt against 229,370 before), so each point costs more on a loaded machine.

### Fix

The converter decks now solve with KLU (`.option klu`). A 3 us copy at tt took 39 s with KLU against 52 to 56 s with the default sparse solver, for the same 6,860 accepted points, and KLU's settled integrator outputs agreed with the sparse solver's within 0.1 mV over the first eight cycles. The earlier abort under KLU during the supply ramp came from the clamp diodes' `rs_int`, which every diode now sets to zero; with it gone, KLU ran through the ramp at all four corners.

The whole deck, run with seven other simulations on the eight cores, took 22.6 minutes at tt and 22.8 at ss_cold (ngspice directly), and 20.6 at ss_hot and 23.7 at ff_cold (`signoff sim signoff/mic_frontend.toml converter --corner ss_hot,ff_cold --samples 0`). At tt the device load took 921 s of the 1,355 s analysis and the matrix factor 199 s, over 983,923 iterations and 214,663 accepted points, so the transistors' own evaluation now dominates. The sparse-solver run of the same deck at tt, started alongside, had not finished at its 30-minute time-out.

The figures did not move at tt (err_db -0.0225 against -0.0226, and no decision against int2 in either run). At ss_cold, where the loop's trajectory is more sensitive, err_db moved from 0.047 to -0.039 dB and lag_cycles from 3.18 to 1.60, and the wrong decisions from 3 to 0 (see the note on converter decisions and integrator swing at the corners). Both differences are well inside the conversion limit of 0.5 dB and the lag window.

Where a converter step costs its time is shown by a KLU run at ss_cold that wrote the accepted points: about 605 points a cycle, of which some 150 are the 2 ns step cap between events and the rest about 30 to 60 points at each of the dozen clock, phase, comparator and driver edges of a cycle. The step cap was left in place, so the figures are not bought with a coarser step.

## Time-out in the CI of ad6d17b

### What failed

The clean-clone CI run of commit ad6d17b (169 minutes, `.ci/run` exit 1) stopped the converter at its 120-minute time-out at tt, ss_hot and ss_cold, and startup at its 16 minutes at ss_hot, so those rows gave no figure and the sign-off ended FAIL. The converter at ff_cold finished in 117.56 minutes with 332,045 accepted points, fewer than the 339,465 of the same corner at commit a4c6179, which finished in about 50 minutes beside other simulations. Every drawn cell signed off PASS on its own configuration in the same run.

### Cause

The machine, not the circuit. A `make long` run of commit a4c6179, whose circuit the T-network of ad6d17b does not touch, wrote its 400-cycle checkpoint (308,563 points) after 2 h 14 min beside this CI run, where the same deck at commit 09eed91 took 47 minutes to the same checkpoint beside an earlier CI run: about 2.6 times slower a point. The converter's points did not grow with the T-network, and startup's stayed at 16,447 to 20,021 a corner against 16,234 to 20,106 in the CI of 4775419. For its first 15 minutes the run also shared the eight cores with another CI run and the long run, up to thirteen simulations.

### Fix

The configuration's patience is now 10, so the converter's time-out is 300 minutes, 2.55 times its 117.56 minutes beside the CI's other benches on the slower machine, and startup's 40. On the same machine `signoff sim signoff/mic_frontend.toml converter --corner tt -j 1` on a clone of ad6d17b, with one or two startup runs beside it for its first hour, took 89.3 minutes (5355 s, 342,355 points), so 300 minutes is three times that run. It met every converter row at tt but int1_resonator_gain (-3.143e-3, pending), with no decision against int2, err_db -0.0119 dB, supply current 541.0 uA and model_err_db 0.017 dB. The cost stays held by the rows converter_cost and startup_cost. No CI run has used the new patience yet.

## CI past its two hours

### What failed

The CI run of the project's landing check stopped at its limit of 7200 s, in the sign-off's spec group, on commit 03bf9d7 (patience 10). On this machine the clean-clone CI of ad6d17b had taken 169 minutes, so no landing could pass while the converter alone took about 90 minutes a corner.

### Cause

Two things, measured on a 20-cycle copy of the converter deck at tt (3 us of supply ramp and 20 clock cycles, 10.8 us, `rusage all`), run in ngspice directly on this machine:

- The machine is still about 2.6 times slower a Newton iteration than the one of the CI of 909a7f9: the deck of commit 909a7f9 itself took 2.43 ms of device load an iteration (68,270 iterations, 15,037 points, 243 s), where that CI's converter had taken 0.94 ms.
- Magic extracts each finger of a drawn transistor as a device of its own. The five drawn cells held 477 transistor instances in the converter, of which 178 were fingers of a wider device with the same four nets, model, width and length: the OTA 99 instances for 36 transistors, clkgen 151 for 88, outdrv 68 for 40. The decap, a schematic cell, drew its 24 gate capacitors as 24 devices. ngspice evaluates each instance, and the device load was 74% of the run (307 s of 418 s, 22,531 points, 101,304 iterations).

### Fix

`make layout` now also extracts each drawn cell flat in Magic (extract/flat.tcl, the settings of an LVS netlist with every parasitic capacitance) and writes it with its fingers merged (extract/merge_parallel.py): fingers that share all four nets, the model, the width and the length become one device with `m` and `mult` set to their number, with each net's drain and source areas and perimeters summed and written per finger. ngspice multiplies the device by m, the kit's mismatch terms divide by sqrt(mult) as they do for fingers apart, and every parasitic capacitor stays. The configuration gives these netlists to the sign-off as the drawn cells' own extraction (`extracted`), which the sign-off matches against the schematic before any bench runs. The decap is drawn as one gate capacitor of mult 24.

Magic names a net after a label in the layout and calls every other net by a place, where the sign-off's own extraction takes the schematic's names from its match. So the layouts now label the inner nets that the benches and the model reach by name: outdrv its pulse PHD, int1_sc the plates of Cs1 (TP, BP, TN, BN) and the T-network's nodes (RTP, RMP, RBP and their N sides); the OTA already labelled CMC and VBN. The model's plate capacitances read from int1_sc's merged netlist equal those from the sign-off's extraction of the same layout (cs1, ci1, the three arms, cr and cr_load, each to the fourth digit). A net that only capacitors touch (a metal piece beside the OTA's CMC) gets a 1e15 ohm resistor to ground, as the sign-off's extraction gives it; without it the model's DC run of the OTA found no operating point (singular matrix at that node). A first clean-clone CI run of these changes (commit dd6c8cc) was stopped after 31 minutes, before any figure, when that DC run and the missing int1_sc names showed that its model rows could not have given a figure; its startup runs took 5 to 7 minutes a corner against 7 to 13 in the CI of ad6d17b.

The same 20-cycle copy on the merged cells took 267 s (22,508 points, 101,010 iterations, 192 s device load) against 418 s: 1.57 times faster for the same steps. outdrv_check at tt read the same delays (9.278 and 9.615 ns against 9.28 and 9.6153 in the CI of ad6d17b). CI now runs the sign-off on all eight cores, so that the four converter corners leave four for the other benches.

### The CI of 289e128

The clean-clone CI run of commit 289e128, with all five drawn cells on the merged netlists and the sign-off on eight cores, took 93 minutes and ended SIGNOFF FAIL: the spec group took 5372 s, the faults 22 s. The converter finished at every corner, in 89.4 minutes at the longest (342,215 points at tt, 332,091 to 346,972 at the others), against 117.6 minutes and three time-outs in the CI of ad6d17b, and read the same figures as the runs on the sign-off's extraction: err_db -0.012, -0.0124, -0.0096 and -0.0184 dB, no decision against int2 at any corner, supply current 541.0 uA at tt, model_err_db 0.017, 0.051, 0.003 and 0.014 dB. isolation took 18.3 minutes at the longest, startup 10.5, comparator_check 9.7 and the model 11.2; all benches together 642.5 minutes.

Three things failed, each from the merged netlists of int1_sc and the comparator, which draw no transistor in fingers and so gain nothing from the merge:

- comparator_check gave no figure at any corner: it reads the latch outputs OUTP and OUTN by name, which the comparator's layout did not label.
- isolation stopped at ss_hot in its first run at 400 ns with "Timestep too small" and no node named.
- Both faults that draw Cs1 as one unit failed to run their bench: the sign-off refuses a project's own extraction that does not match the schematic, and that layout slip is such a mismatch, so no item could go from pass to fail.

int1_sc and the comparator now keep the sign-off's own extraction; only the OTA, clkgen and outdrv are simulated from the merged netlists. With that configuration `signoff sim signoff/mic_frontend.toml isolation --corner ss_hot --samples 0` ran through and read edge 14.0514 ns, settle margin 371.305 ns, charge difference 1.784 uV and floor 0.018 uV (62,480 points), against 14.0511 ns, 371.306 ns and 1.788 uV in the CI of ad6d17b.

The CI is still long for a landing check of two hours: the converter's 89 minutes beside the other benches, then the faults, whose two model runs at four corners took 26 minutes in the CI of ad6d17b, then the cells' own sign-offs. Its sum is about 117 minutes on this machine. A clean-clone CI run of commit 2040ccd, with that configuration, was stopped after about 60 minutes, before its converter had finished; until then its isolation runs at the four corners and the four mismatch samples met their rows (charge difference 2.95, 1.79, 1.09 and 5.94 uV, 2.66 to 2.90 uV over the samples; the injected-charge check had not run), its startup runs read the preamp's start-up offset at 0.95, 23.49, 10.24 and -9.04 mV, its model runs read the same figures as before in 445 to 467 s a corner, and comparator_check made no wrong decision at tt, ss_hot and ss_cold (6.29, 8.28 and 7.10 ns to decide on 1 mV). No CI of this configuration has run to its end (listed as ci_time).

Two smaller cuts shorten what follows the spec group. The model bench starts its longest block run, the preamp's distortion run (253 s of the 490 s of the model at tt in the CI of ad6d17b), first and runs the other block decks beside it, each one ngspice thread; the planted Cs1 faults run the model at four corners, two at a time. CI signs off the five drawn cells side by side, each into its own log, printed in turn: 49 s for all five here, beside one model run, where they ran one after another.

## The project's CI of 54594d7

The project's own CI ran commit 54594d7 to its end in 88 minutes (5,298 s), under its two-hour limit: the converter took 73.5 minutes at its longest corner and 284.3 minutes over its four, isolation 12.6 minutes at its longest run, comparator_check 10.6, decimator_flow 7.9, startup 7.8 and the model 6.8, all benches 502.4 minutes on eight cores. It ended SIGNOFF FAIL on one row only, startup_preamp_offset at ss_hot (35.75 mV), which had left the pending list on a run that read 23.49 mV; the note "INIT settling of REF at ss_hot", section The last bit and the pair's sources, traces the two values to the last bit and mends the offset in G1.

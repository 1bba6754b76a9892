# Latches flipped by long time steps in the converter run

## What failed

The CI run of commit 909a7f9 drew the converter at tt with one runt on DOUT: at 61.414 us the board side of the pad fell from 1.8 V to 1.06 V and came back within about 3 ns, while Y and the flip-flop's data stayed high. No other corner showed one (the waves of ss_hot, ss_cold and ff_cold were searched for a crossing of 20% to 80% of the supply that returns to the same side). At ss_hot the same run made two decisions against the sign of int2 (see the note on converter decisions and integrator swing at the corners, last section).

## Cause

Numerical, in both cases. A copy of the tt run (the deck of commit 7b82907 on KLU, which repeats the runt) saved the driver's inner nodes. 2.1 ns before the flip-flop's clock PHD rises, with PHD, the flip-flop's inner clock nodes and its data all still, the slave latch of sky130_fd_sc_hd__dfxtp_1 changed state inside one accepted step of 0.25 ns, after a step of 0.8 ns: its storage node went from 1.80 V to 0.47 V and Q from 1.80 V to 0.59 V. The clock edge 1.7 ns later wrote the latch back to 1, so Q made a 2 ns pulse and the pad driver pulled DOUT down for that long. In the comparator at ss_hot a single step of 1.6 ns across the start of regeneration turned a correct 5 mV lead of the latch into -171 mV.

The error control lets these steps through because it judges each step by the charge of each device, and the default charge tolerance, chgtol = 1e-14 C, is larger than the whole charge of a small node (1 fF at 1.8 V holds 1.8e-15 C). The storage nodes of a standard-cell latch and the outputs of the comparator's latch are such nodes, so their truncation error is never what limits the step.

The same copy shows a physical effect worth knowing: D_2, the output of the second long-channel inverter of the driver's delay chain, is pulled to -0.37 V below VSS for about 5 ns while D_1 falls, through the gate-drain capacitance of its 3.5 um devices. That forward-biases its NMOS drain junction by 0.37 V, which injects little current but is not clean.

## Fix

Open. A 3 us copy of the converter at tt (KLU) took 6,861 accepted points and 34 s with the default chgtol, 10,263 points and 56 s with chgtol 1e-15, and 14,090 points and 74 s with chgtol 1e-16. A tolerance that sees the small nodes would therefore take the converter from about 24 to between 36 and 50 minutes under load, past its 30-minute time-out. The circuit fix for the comparator is a latch stage enabled on a delayed clock edge of its own, where the step is short anyway (see the note on converter decisions and integrator swing at the corners). The flip-flop's flip does not change a bit of the stream, which the converter's post script samples at the rise of CLK, and no isolation run has shown an extra DOUT edge. The runt and the two misses stay recorded here and under converter_decisions in the pending list.

## Convergence check at ss_hot

A copy of the converter deck with `chgtol=1e-15` beside the deck's other options was run at ss_hot with `signoff sim` on commit 9898233, one thread, beside a CI run and one or two other simulations (six to ten simulations on eight cores). It had not finished after 90 minutes and was stopped by its time-out, while the plain deck at the same corner took 41 minutes in that CI. A second copy at half that tolerance, meant to show that halving it changes no decision, was not run. In that CI the plain deck made no decision against int2 at ss_hot and one at ss_cold (int2 at -1.27 mV with the bit high, at 115.53 us), so the misses move from corner to corner with small changes of the circuit, as numerical misses would. No step control is chosen yet, and the converter is not yet cheap enough to carry one that sees the latch's charge.


## Convergence check over reltol

The step control chosen is the tolerance itself. Copies of the converter bench with only the deck's `tolerance` parameter changed were run with `signoff sim signoff/mic_frontend.toml converter --corner C`, one thread each, on the circuit of commit 4775419, which later commits leave unchanged (tt at 5e-4 in an earlier copy, the other corners at 5e-4 on a clone of 09eed91, all four at 2.5e-4 on a clone of 285580f); four to nine simulations shared eight cores. The figures at 1e-3 are from the CI of 4775419.

| reltol | tt | ss_hot | ss_cold | ff_cold | Accepted points (tt, ss_hot, ss_cold, ff_cold) | Run |
|---|---|---|---|---|---|---|
| 1e-3 | 0 | 0 | 1 (int2 -1.27 mV) | 0 | 244,194; 232,157; 239,409; 243,350 | up to 39 min |
| 5e-4 | 0 | 0 | 0 | 0 | 352,180; 343,331; 354,893; 339,465 | 47 to 54 min |
| 2.5e-4 | 0 | 0 | 0 | 0 | 474,049; 469,933; 489,005; 453,514 | 62 to 69 min |

Decisions against the sign of int2 (converter_decisions). Halving reltol from 1e-3 changes the ss_cold decision, and halving it again from 5e-4 changes none at any corner, so the converter now runs at 5e-4. The level moves by under 0.004 dB between the last two (tt -3.0631 and -3.0640 dBFS, ss_cold -2.6934 at both), and the conversion error (converter.err_db) by under 0.001 dB at the three corners run at both. The cost is about 1.45 times the points, which converter_cost now holds with a fifth of headroom over ss_cold (426,000), and the configuration's patience goes from 3 to 4 so that the converter's time-out stays past twice its run beside the other benches. The converter was not made cheaper to pay for it (pending item converter_runtime).

The fitted resonator coefficient is not converged in the same sense: at ss_cold it reads -3.118e-3, -3.174e-3 and -3.328e-3 at the three tolerances, which is one more sign that the converter's record cannot measure it (note "Cr against Ci1 over the corners"). The long transistor run keeps reltol 1e-3: a decision flipped with int2 within about 2 mV of zero acts on the loop once, like a comparator offset for one cycle, which the loop shapes out of the band, and halving it there would take that run from about six to about nine hours.

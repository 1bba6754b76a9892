# Comparator missed 1 mV decisions

## What failed

In `benches/clkgen_check.sp` at tt, the comparator was given +/-1 mV alternating each cycle at 0.9 V common mode. In the first version Y did not follow the input sign. OUTN was pulled low in every cycle regardless of sign, and later, after a change, in some cycles with the wrong sign.

## Cause

Two effects were found. The StrongARM outputs drove the NAND SR latch directly, so each regenerating node saw an input capacitance that depended on the latch state, which is a state-dependent offset. The deck also ran at ngspice's default reltol of 1e-3, which allows about 0.9 mV of error on a 0.9 V node, the same size as the input.

## Fix

A buf_1 is placed between each StrongARM output and the SR latch, so both regenerating nodes see the same load in either state. The check deck runs with reltol 1e-4. With both changes the comparator follows the sign in every cycle, and it decides in 0.58 ns (ff_cold) to 1.27 ns (ss_cold), against 20 ns allowed.

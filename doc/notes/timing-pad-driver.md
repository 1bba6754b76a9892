# Pad driver too weak for the delay window

## What failed

In `benches/clkgen_check.sp` at tt, with an inv_4 pad stage behind an inv_2, the DOUT edge (die side, half supply) came 22 to 45 ns after the falling PH1E. The limit is 15 ns at ss_cold.

## Cause

A standard-cell inv_4 gives only a few milliamperes. The 20 pF board load behind the 2 nH pad then charges as an RC of about 20 ns, and the die node follows it. Kit inverters up to inv_16 were tried in a separate run and still gave 15.5 ns at tt.

## Fix

The pad stage is a pair of kit MOSFETs (pfet_01v8 64/0.15 in 16 fingers, nfet_01v8 32/0.15 in 8 fingers) driven by an inv_4. The delay from the PH1E fall to the DOUT edge is now 4.80 to 5.16 ns at ff_cold and 6.32 to 7.63 ns at ss_cold with 13 delay cells.

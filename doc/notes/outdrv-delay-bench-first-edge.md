# Output driver bench missed its first edge

## What failed

The first run of `benches/outdrv_delay.sp` on the extracted outdrv read 396.72 ns at ff_cold for one edge, about one clock period plus the real delay. The other corners read 6 to 15 ns.

## Cause

The bench measured from the first fall of PH1E. Before that fall the flop holds whatever state the operating point gave it. At ff_cold it started with Q equal to the data, so the first capture did not move DOUT, and the measure found the DOUT edge of the next cycle.

## Fix

The bench now runs 1.6 us and measures the second, third and fourth falls of PH1E, after the first capture has set the flop. Each of those captures changes DOUT, since the data toggles every cycle.

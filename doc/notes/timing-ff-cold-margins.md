# Thin timing margins at ff_cold

## What failed

In `benches/clkgen_check.sp` at ff_cold, the first cut with 11 delay cells per phase and two lead cells gave 3.44 ns of non-overlap between PH1 and PH2, only 2.87 ns between a late phase and the opposite early phase, and 0.55 ns of PH1E lead. The output driver delay was 4.31 ns against a 4 ns minimum.

## Cause

dlygate4sd3_1 delays only about 0.27 ns per stage at ff_cold, which is roughly a third of its ss_cold delay.

## Fix

Each phase now has 13 gap cells and three lead cells, and the output driver has 13 delay cells. At ff_cold the non-overlap is 4.19 ns (3.36 ns to the early phase), the lead 0.80 ns and the driver delay 4.80 ns.

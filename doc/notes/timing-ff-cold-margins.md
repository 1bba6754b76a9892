# Thin timing margins at ff_cold

## What failed

In `benches/clkgen_check.sp` at ff_cold, the first cut with 11 delay cells per phase and two cells between each early phase and its late phase gave 3.44 ns of non-overlap between PH1 and PH2, only 2.87 ns between a late phase and the opposite early phase, and 0.55 ns of PH1E lead. The output driver delay was 4.31 ns against a 4 ns minimum.

## Cause

dlygate4sd3_1 delays only about 0.27 ns per stage at ff_cold, which is roughly a third of its ss_cold delay.

## Fix

Each phase was given 13 gap cells and three cells between its early and late phases, and the output driver 13 delay cells. At ff_cold the non-overlap became 4.19 ns (3.36 ns to the early phase), the early phase led by 0.80 ns and the driver delay was 4.80 ns. The delay cells were later replaced by RC sections (see the note on whole-circuit run time), which give 4.9 ns of non-overlap, 0.83 ns of early-phase margin and about 5.6 ns of driver delay at ff_cold.

# Isolation bench stopped at ss_hot behind the MIC pad

## What failed

In the CI run of commit 0d14e15, the isolation bench at ss_hot stopped in its first (toggling) run at 791 ns, at the fourth clock edge, with "Timestep too small" in the upper pd2nw stack of G1's input clamp. It had finished at tt, ss_cold and ff_cold and in the four mismatch samples. The bench then carried the 2 nH, 2 pF pad on MIC, which forms an undamped tank with the capsule and the clamp junctions.

## Cause

The deck's abstol of 1e-14 A asks ngspice to resolve the clamp junctions' current to 10 fA while the pad tank rings at every clock edge. At 85 C the junctions' conductance is highest, and Newton iteration did not converge at any time step. method=gear stopped earlier (596 ns, in the downward pw2nd diode), and vntol 1e-7 stopped at the same edge.

## Fix

The deck runs at abstol 1e-13. It then finished at every corner. Run with `signoff sim` on the schematic, the same commit with only abstol changed:

| Corner | edge_delay_ns | settle_margin_ns | charge_diff_uv (1e-14 in CI) | floor_uv | tran_points_total |
|---|---|---|---|---|---|
| tt | 7.80 | 373.5 | 8.28 (7.88) | 0.009 | 96201 |
| ss_hot | 11.61 | 371.6 | 0.63 (stopped) | 0.144 | 95271 |
| ss_cold | 9.77 | 372.9 | 1.77 (1.74) | 0.004 | 98508 |
| ff_cold | 5.16 | 374.9 | 11.52 (12.29) | 0.387 | 90009 |

The charge difference moved by at most 0.8 uV against its 30 uV limit, and the floor stays under a tenth of its 3 uV limit, so the looser abstol costs the bench no resolution.

# Start-up with the diode stacks

## What failed

startup, run at the four corners with G1's inputs clamped by anti-parallel stacks of two minimum diodes at `rs_int=0` (commit fff2758, and again at fb432d5), stops at tt and at ss_hot with "Timestep too small" while INIT is still high: at 10.67 us at tt (trouble at VSS, and at G1's node MWP with the earlier A1) and at 11.27 us at ss_hot. ss_cold and ff_cold finish and meet both rows.

The stack that clamps an input below VSS cannot be built either. diode_pw2nd_05v5 is an n+ diffusion in the p-substrate, so its anode is always VSS. In the stack VSS, MWP, INP, the upper diode has its anode at MWP, which would need an isolated p-well that the kit's diode models do not describe.

## Cause

The middle node of the lower stack is held only by two zero-biased junctions, gmin and a few hundred attofarads, and the bias of G1 settles in this time window, pulling both inputs about 0.14 V below VSS against the INIT switches (see the note on G1 bias settling). A single substrate diode in that direction removes the node.

## Runs

Copies of G1's netlist with other clamps, same benches and commit:

| Clamp on each input | startup, tt | startup, ss_hot | vn_uvrms, tt | vn_uvrms, ss_hot | vn_junction_uvrms, ss_hot |
|---|---|---|---|---|---|
| two stacks of two (fb432d5) | timestep too small | timestep too small | 4.73 | 7.64 | 5.27 |
| one pd2nw and one pw2nd | met, 10.6 mV CM, -0.13 mV DM | not run | 4.83 | 9.28 | 7.45 |
| a stack of two pd2nw upwards, one pw2nd downwards | met, 10.6 mV CM, 0.70 mV DM | met, 12.3 mV CM, -1.32 mV DM | 4.78 | 8.24 | 6.11 |

The noise of the single pair is from the earlier single-diode replica, which matches that clamp. The noise of the other two clamps is from a replica of the clamp itself. The startup runs took 15599 and 15488 time points in 1.15 and 1.10 minutes (mixed clamp, tt and ss_hot) and 15659 in 1.16 minutes (single pair, tt). With the stacks, startup at ss_cold took 15498 points in 1.53 minutes and at ff_cold 18152 points in 1.89 minutes.

The upward stack can be built: the lower pd2nw has its n-well at VSS, and the upper one has its own n-well at the middle node, which adds a reverse-biased well junction from VSS to that node and nothing across the stack.

## Fix

G1 now has a stack of two diode_pd2nw_05v5 from each input to VSS, and one diode_pw2nd_05v5 with its anode (the substrate) at VSS and its cathode at the input (commit eeca401). It runs at every corner tried, can be built, and costs 0.6 uVrms at ss_hot against the stacks of two. The noise deck's replica follows the clamp. preamp_thd with this clamp, run on a netlist copy before the schematic was changed, is recorded below.

| Clamp on each input | thd_dbc, tt | thd_dbc, ss_hot | tran_points, tt / ss_hot | wall minutes, tt / ss_hot |
|---|---|---|---|---|
| two stacks of two | -62.62 | -42.74 | 324890 / 333960 | 2.35 / 2.35 |
| pd2nw stack upwards, one pw2nd downwards | -62.68 | -42.73 | 324670 / 334140 | 2.42 / 2.56 |

startup at commit eeca401, with the clamp in G1's schematic:

| Corner | cm_err_mv | preamp_dm_mv | tran_points | wall minutes |
|---|---|---|---|---|
| tt | 10.56 | 0.70 | 15599 | 1.25 |
| ss_hot | 12.35 | -1.32 | 15488 | 1.23 |
| ss_cold | 21.06 | -1.43 | 15680 | 1.34 |
| ff_cold | 7.48 | 0.10 | 18343 | 2.05 |

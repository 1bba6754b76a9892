# Sampling isolation at ff_cold: trace and mends

## Design

Two changes bring every driver event and every data-dependent current out of the instant at which int1's summing switches open.

The driver's flop (a dfxtp_1 in outdrv) is clocked by a low pulse on PHD instead of the inverted, delayed PH1E. An or2_1 takes D_1, the output of the first long-channel inverter, and D_2, the output of the second. PHD falls when D_1 falls and rises when D_2 rises, so the flop's master is open only for the second stage's delay just after the sampling edge, and PHD stays high through the PH1E rise. The rising PHD edge still launches DOUT. The first stage's channel is 3.2 um instead of 3.5 um, which takes about 0.5 ns off the delay at ss_hot and 0.25 ns at ff_cold (trial copies of outdrv_check with the schematic driver: 12.28 ns becomes 11.74 ns at L = 3.3 um and 11.32 ns at 3.1 um at ss_hot, 5.19 ns becomes 4.95 and 4.78 ns at ff_cold).

In clkgen, a dlygate4sd3_1 makes L2D from the late phase 2 (L2). PH2B's inv_4 and the four DAC gates (DP, DPB, DN, DNB) now take L2D, while PH2's buf_4 still takes L2. At the end of PH2 only PH2's buffer switches when int1's summing switches (nfet_01v8 4/0.15 on PH2) turn off, and the DAC switches that hold the top plates of Cs1 on VREFP and VREFN open afterwards. The same order holds at the start of PH2, where the top plates are connected after the summing switches.

| Edge at ff_cold, cycle at 602 ns | Before | After (trial copy) |
|---|---|---|
| PH2 falls, 50% | 0 ns | 0 ns |
| DP falls, 50% | +0.025 ns | +0.34 ns |
| PH2B rises, 50% | -0.04 ns | +0.24 ns |
| PH1E rises | +4.78 ns | +4.74 ns |
| PHD edges after the PH1E fall | +4.7 ns (rise), +16.5 ns after the PH2 fall (fall) | +1.7 ns (fall), +3.3 ns (rise) |

## Trace

The trace runs are copies of the isolation deck under build/tmp (isotrace.sp with isotrace.toml), run with `signoff sim build/tmp/isotrace.toml isotrace --corner ff_cold -j 1`. They keep the toggling and quiet runs, leave out the floor run, and also save PH1, PH1B, PH2, PH2B, DPB, DNB, CMP, Y, VINP, VINN, S1P, S1N, VCM, VCMI, VREFP, VREFN, both plates of each Cs1 (xint1.tp, bp, tn, bn), the flop's Q and the OTA's CMFB node. Saving more nodes leaves the time grid alone, and the copy of the unchanged design read 26.07 uV, the bench's own figure at ff_cold. The differences below are the toggling run minus the quiet run, in uV.

### Unchanged design (commit ddb2424)

int1's differential output difference steps at the PH2-to-PH1 transition only in the cycles where DOUT is high in the toggling run and low in the quiet one (cycle at 602 ns and cycle at 1384 ns). In the cycle at 602 ns it reads -0.1 uV 2 ns before PH2 falls, -10.1 uV at 610 ns, -12.1 uV at 612 ns and -14.9 uV when settled. PHD falls at 614.1 ns, so about 12 of the 14.9 uV are in place before the flop's second edge. The flop's edge is therefore not the main cause.

Eight nanoseconds before PH2 falls, every node agrees between the runs to within 0.1 uV, so DOUT's level shifts no static voltage. The differences start with clkgen's own edges at the end of PH2. The pad stage's conducting device ties the DOUT pad (2 pF on the die side, 2 nH to 20 pF on the board) to VDD while DOUT is high and to VSS while it is low, so the same clkgen current bounces the die's rails against the board differently in the two runs. At the instant PH2 crosses the middle, VSS differs by 1.29 mV and VDD by 0.68 mV. The references are held from the board through 200 ohm and move much less (VCMI -0.23 mV, VREFP -0.05 mV, VREFN -0.06 mV).

The differential part is made at the summing switches. The DAC gates came from the same L2 as PH2 and fell 25 ps after it. The VREFP side's switches (lvt nfet with 0.88 V of gate drive, lvt pfet on DPB) turn off early in that edge, while the summing switch turns off near 1.0 V of PH2. For a few tens of picoseconds the top plates were therefore held by switches that differ between the VREFP and VREFN sides, and that is when the bounce arrived. At PH2's crossing the top plates differed by 192 uV differentially (tp - tn), the bottom plates by 155 uV and the summing nodes by 70 uV, and the charge left on the summing nodes settled into the output step.

### Attempts

Each attempt below was first run as a trial copy of the ff_cold trace run, with the changed cell put into the extracted netlist (the driver from its schematic, the clkgen's extracted transistors rewired to the new net). The figure is the bench's charge_diff_uv, computed from the copy's two runs with the bench's own post functions.

| Attempt | Change | charge_diff_uv at ff_cold | Step at the PH2-to-PH1 transition, cycle at 602 ns |
|---|---|---|---|
| unchanged | none | 26.07 | -14.9 uV |
| 1 | flop clocked by the low pulse, first stage 3.2 um | 22.81 | -13.2 uV |
| 2 | as 1, DAC gates on L2 through a dlygate4sd1_1 | 14.38 | -9.0 uV |
| 3 | as 1, DAC gates through a dlygate4sd3_1 | 13.79 | not read |
| 4 | as 1, DAC gates and PH2B through a dlygate4sd3_1 | 5.14 | -3.5 uV |

The dlygate4sd1_1 delays DP by only 0.12 ns at ff_cold, which leaves its turn-off close to the summing switch's. PH2B's inv_4 switching together with PH2 adds its current to the bounce at the critical instant, so taking it off that instant removed two thirds of what attempt 3 left. Attempt 4 was drawn.

### Drawn design

Both cells were drawn (commits fede81c and 284419f) and each passes its own configuration (`signoff run signoff/outdrv.toml`: DRC, LVS, outdrv_delay 5.92 to 14.31 ns; `signoff run signoff/clkgen.toml`: DRC, LVS, non-overlap 5.54 to 14.56 ns). The isolation bench was run with `signoff sim signoff/mic_frontend.toml isolation --corner C --samples 0`, which leaves the mismatch samples out and adds the scale run at the same corner.

| Run | Corner | charge_diff_uv | edge_delay_ns | settle_margin_ns | floor_uv | scale_uv |
|---|---|---|---|---|---|---|
| isolation, commit 284419f | ff_cold | 5.49 | 6.05 | 379.6 | 0.013 | 32.60 |
| isolation, commit 284419f | tt | 3.02 | 9.25 | 376.4 | 0.004 | 28.67 |

Before the change the same bench read 26.07 uV at ff_cold and 16.53 uV at tt (CI run of commit 8f5c68a for tt, the trace copy of ddb2424 for ff_cold). ss_hot and ss_cold, and the four mismatch samples at tt, were not run on the drawn design. On the same commit outdrv_check reads 6.06 to 6.39 ns at ff_cold and 14.13 to 14.44 ns at ss_hot, and comparator_check reads 0 wrong decisions with 4.77 ns at ff_cold and 8.29 ns at ss_hot.

The trace copy of the drawn design at ff_cold reads 5.488 uV, the same as the bench. The step at the PH2-to-PH1 transition in the cycle at 602 ns is now -4.45 uV when settled (-14.9 uV before), so it is smaller but not gone. The differences below are taken where PH1E crosses the middle on its fall and where PH2 crosses it on its fall, in the cycles where DOUT is high in the toggling run.

| Node | PH1E fall, 797 ns | PH2 fall, 602 ns | PH2 fall, 1384 ns |
|---|---|---|---|
| VDD (die) | 11 | 358 | 358 |
| VSS (die) | 321 | 633 | 633 |
| VCMI | -97 | 84 | 68 |
| VREFP | -22 | 46 | 39 |
| VREFN | -21 | 59 | 46 |
| PH2 at int1 | 306 | 290 | 684 |
| DP, DN at int1 | 311, 309 | 442, 622 | 437, 618 |
| Top plates, tp - tn | -5.8 | 53.4 | 53.9 |
| Bottom plates, bp - bn | -0.25 | 41.6 | 42.1 |
| Summing nodes, S1P - S1N | 0.93 | 23.8 | 23.6 |
| Summing nodes, common mode | 91 | 297 | 269 |

At the sampling edge the plates of Cs1 agree differentially to within 0.3 uV on the bottom plate, which holds the sampled charge, so the sampling edge is clean. The largest difference at the end of PH2 is the die's VSS (633 uV), which comes from PH2's own buf_4 and the rest of clkgen's late-phase edge, bounced differently by the DOUT pad's load on whichever rail holds DOUT. The phase lines at int1 follow VSS while they are low.

## What remains

The summing nodes still differ by about 24 uV differentially when PH2 crosses the middle, and the output settles 4.4 uV away in the cycles where DOUT's levels differ. This is the bounce of PH2's own buffer, which the DOUT level still shapes, and the P and N halves still meet it unequally. Two mends were not tried. The summing switches could open on the early phase PH2E, which clkgen already makes and nothing in the modulator uses, so that their charge is fixed before PH2's buf_4 switches. This needs a PH2E port on int1_sc and a new route in its layout. PH2's driver could also be made smaller, because its edge, not its strength, matters to the transfer. The first compared cycle also carries a step of about -5 uV that does not depend on these changes (-5.41 uV unchanged, -5.14 uV after attempt 4), made at the DOUT edge that lands on PH2's rise at ff_cold. Neither has been traced further.

# int1_sc layout

## Floorplan

The capacitors sit in one array of 10 by 8 unit MIMs of 11 um by 11 um. The middle six rows hold Ci1, Cs1, Ci1, Ci1, Cs1 and Ci1, eight units each, so Cs1 has eight units a side and Ci1 sixteen. The outer ring of 32 units are dummies with both plates on VSS. Each row interleaves the two sides in the order ABBABAAB or BAABABBA (from the bottom: ABBABAAB, ABBABAAB, BAABABBA, ABBABAAB, BAABABBA, BAABABBA). Every row holds four units of each side with their centre on the array's vertical axis, and the Cs1 rows and the Ci1 rows are placed symmetrically about the array's horizontal centre, so Cs1 and Ci1 of both sides share the array's centre. The right half of the array is the mirror image of the left with the sides exchanged. Top plates run down and bottom plates up on metal4 to metal5 tracks in the seven channels between rows. Each track is drawn in two halves, the right half the mirror image of the left with the sides exchanged, and the two nets of a pair change places on the axis. The tracks end on metal4 join lines, P side on the left and N side on the right.

| Channel | Tracks from the bottom (left half) | Net that bridges at the axis |
|---|---|---|
| 0 | SUMP, SUMN | SUMP |
| 1 | OUTP, OUTN, TP, TN | OUTN, TP |
| 2 | BP, BN, SUMP, SUMN | BN, SUMN |
| 3 | OUTN, OUTP, SUMP, SUMN | OUTP, SUMP |
| 4 | OUTP, OUTN, TP, TN | OUTN, TN |
| 5 | BN, BP, SUMP, SUMN | BP, SUMN |
| 6 | OUTN, OUTP | OUTP |

Each net bridges in half of its channels, so the extra metal4 of the crossings is shared equally by the two sides. The lower pair of each channel is ordered so that the net of the column left of the axis takes the lowest track and the net of the column right of it bridges, because the bottom-plate stubs of those two columns land within 1.4 um of the axis.

Cr's T-network sits between the array and the switch row, in seven rows of the same unit above a dummy row, with the array's dummy columns continued beside it (note "Cr against Ci1 over the corners", section T-network of Ci1's unit). The switches sit in one row below it, P side on the left and N side mirrored on the right, with MRMP and MRMN at the inner ends beside the axis. Every transistor has the kit generator's own guard ring, tied through metal2 rails to VSS (NMOS) or VDD (PMOS wells). A ring of substrate taps round the array is tied to VSS with the dummies. VSS is the only substrate tie.

The schematic needed no change for the dummies, because LVS drops the shorted dummies.

The first array had three rows (Ci1, Cs1, Ci1) of eight units in a ring of 26 dummies, for Cs1 = 1 pF and Ci1 = 2 pF. The sections below on failures and mirrored routes describe that array, whose channels 0 to 2 are the lower three channels of the present one.

## Failures met while drawing

**Bench operating point.** The first charge-ratio bench held the summing nodes at VCMI through 1 Gohm to VCMI. The outputs then sat at 9.9 V at tt, because the off switches' leakage moved the summing nodes by about 1 mV and the stand-in amplifier's gain of 1e4 multiplied it. A 1 Gohm resistor straight across Ci1 fixed that but left the outputs at VCMI. The bench now returns each summing node to VCMI plus the output's distance from VCM, so the operating point puts the outputs at VCM (0.9009 V at tt). The ratio read 0.50064 and 0.50059 before and after, so the figure was never wrong, only the levels.

**Track order.** The channel tracks were first drawn in the same order for both sides (OUTP, OUTN, TP, TN from the bottom). Extraction then gave 5.3 fF from OUTN to TP and less than 2.5 fF from OUTP to TN, because OUTN lay beside TP and OUTP did not lie beside TN. The tracks were then put in mirrored order (OUTP, TP, TN, OUTN and BP, SUMP, SUMN, BN). The two sides still differed, with 8.8 fF from OUTP to TP against 12.3 fF from OUTN to TN. The section on mirrored routes below gives the cause and the fix.

## Mirrored routes

### What failed

The C-only extraction gave the two sides unequal wiring capacitance. Of the 97 pairs of couplings that a P net and its N partner have, 17 differed by more than 2% or 0.3 fF, whichever is larger. The worst were 44.82 fF from OUTP to VSS against 52.38 fF from OUTN to VSS, and 36.74 fF from SUMP to VSS against 33.34 fF from SUMN. Supply bounce from the output driver meets such unequal loads as a differential charge on the integrator, which the isolation bench reads (32.8 uV at ff_cold on the extracted core, against a 30 uV limit).

### Cause

Every channel track ran at one height across the whole array, P nets out to the join lines on the left and N nets to the right. The array and the switch row are symmetric about the vertical axis with the sides exchanged, but a full-width track is its own mirror image, so a P track and its N partner at two heights had different neighbours. In channel 1, OUTP lay beside the Ci1 row and OUTN beside the Cs1 row. In channel 2, SUMP lay between BP and SUMN and SUMN beside BN. The earlier track order, mirrored from bottom to top, matched the number of neighbours but not which nets they were. The metal2 tracks of SUMP and SUMN and of VREFP and VREFN in the switch row had the same fault, because each of these nets has switches on both halves.

### Fix

Each channel track is drawn in two halves. The left half follows the script's track table, and the right half is its mirror image with the sides exchanged, so a net sees at every point what its partner sees at the mirror point. The two nets of a pair therefore change places on the axis. They cannot both cross it on metal5, so one of them bridges under the other on metal4 within 3.4 um of the axis. The bridging net alternates between the two channels of SUM (SUMP in channel 0, SUMN in channel 2) and of OUT (OUTN in channel 1, OUTP in channel 3), so each side carries one bridge of each net. TP and BN bridge the single crossings of T and B.

The tracks of a pair now lie side by side. From the bottom, the left half holds SUMP, SUMN in channel 0, OUTP, OUTN, TP, TN in channel 1, BP, BN, SUMP, SUMN in channel 2 and OUTN, OUTP in channel 3. The bottom-plate stubs of the two columns beside the axis are only 2.66 um apart and both land on one track height. Put that pair on the track nearest its row, so that the stubs do not cross the bridge. Where the stub's net bridges, the stub joins the bridge's metal4 without a via, because a via there would meet the other net's metal5.

In the switch row, SUMP and SUMN, and VREFP and VREFN, are split at the axis in the same way, with SUMP and VREFP bridging on metal3 within 1 um of it. SUMP and SUMN now both join the array on the upper of their two tracks, which raised the cell's lower edge by 0.45 um.

### Results

The table gives every pair that was outside the tolerance before. After the change, all 96 pairs are inside it, the largest difference being 0.15 fF (BP and BN to VSS, TP and TN to VSS, VREFP and VREFN to VSS). SUMP and SUMN couple 0.05 fF each to VDD, and OUTP and OUTN do not couple to VDD at all. The extraction names the inner nets in lower case (tp, bp).

| P pair / N pair | Before, P (fF) | Before, N (fF) | After, P (fF) | After, N (fF) |
|---|---|---|---|---|
| OUTP-VSS / OUTN-VSS | 44.82 | 52.38 | 48.84 | 48.87 |
| SUMP-VSS / SUMN-VSS | 36.74 | 33.34 | 36.31 | 36.30 |
| BP-VSS / BN-VSS | 24.91 | 28.14 | 25.48 | 25.63 |
| SUMP-BP / SUMN-BN | 13.33 | 17.71 | 6.45 | 6.36 |
| TP-VSS / TN-VSS | 16.94 | 15.79 | 17.08 | 16.92 |
| OUTP-TP / OUTN-TN | 8.79 | 12.29 | 1.87 | 1.87 |
| SUMP-BN / SUMN-BP | 4.45 | 0.03 | 2.24 | 2.24 |
| OUTP-SUMN / OUTN-SUMP | 4.10 | 1.51 | 3.33 | 3.32 |
| VREFP-VCMI / VREFN-VCMI | 3.82 | 0.04 | 1.91 | 1.96 |
| OUTP-TN / OUTN-TP | 0.02 | 3.63 | 2.46 | 2.35 |
| VREFP-VSS / VREFN-VSS | 2.96 | 3.39 | 3.31 | 3.16 |
| VREFP-VCM / VREFN-VCM | 0.23 | 2.47 | 1.33 | 1.38 |
| OUTP-BP / OUTN-BN | 0.48 | 1.93 | 0.51 | 0.51 |
| SUMP-VCM / SUMN-VCM | 1.74 | 0.36 | 1.18 | 1.23 |
| BP-TN / BN-TP | 1.62 | 0.67 | 1.53 | 1.53 |
| SUMP-VREFN / SUMN-VREFP | 0.70 | 0.12 | 0.71 | 0.71 |
| SUMP-VREFP / SUMN-VREFN | 0.24 | 0.62 | 0.32 | 0.24 |

Run these to get the figures:

```
make netlists build/gds/int1_sc.gds
signoff extract signoff/int1_sc.toml int1_sc --to build/ext
python3 layout/pair_caps.py build/ext/int1_sc.spice
```

The script sums the wiring capacitors of the extracted netlist by pair of nets, lists each pair beside its mirror and exits non-zero if any pair is outside the tolerance. The before figures come from the same steps on the script of commit 9aa7801.

The partners of each pair now run side by side and overlap at the crossing, so the couplings across the pair grew: OUTP to OUTN from 15.96 fF to 22.50 fF, SUMP to SUMN from 18.85 fF to 20.37 fF, BP to BN from 4.11 fF to 10.08 fF and TP to TN from 7.07 fF to 7.77 fF. These load the pair differentially, not the two sides unequally, and the charge ratio did not move (0.50246 at tt before and after).

Matching the routes did not bring the isolation bench under its limit. With the other cells drawn as they are, `signoff sim signoff/mic_frontend.toml isolation --corner ff_cold -j 1` read a charge difference of 35.39 uV with the mirrored routes, and 37.13 uV in the first mismatch sample (the other three samples were not run). The same command with `--samples 0` read 32.79 uV with the old routes. The unequal loads of int1_sc therefore partly cancelled an imbalance elsewhere instead of causing the excess, and that imbalance has not been found. The OTA's outputs, whose routes are still unequal, are the next place to look.

## Extraction

Magic's kit extraction adds about 12.5 fF across the plates of every unit on top of the MIM device (200.8 fF from OUTP to SUMP over sixteen units, 103.4 fF from TP to BP over eight). Of that, 11.4 fF is what a lone unit gets, and nearly all of it is the top plate's metal4 seen through the capm plate, which the card already holds. The rest, about 1.2 fF a unit, is real wiring in the channels. The note on MIM extraction gives the runs. Each integrator capacitor therefore reads about 5% high in any extracted bench, while Cs1/Ci1 and Cr/Ci1 move by less than 1% from it.

Until Cr became a T-network of the unit, it was drawn for its design value, a 2.08 um square MIM of 10.01 fF at tt by the kit's card, 2.5e-3 of Ci1's 3988 fF. Its top plate leaves on metal4 and joins its switches' metal2 track at a stack 12.5 um from the axis, between its own last switch and the bottom plate's first, so that the RTP and RBP tracks never run side by side. Side by side, as first drawn, they put 0.55 fF across Cr. The extraction now puts 0.76 fF across its plates, of which 0.34 fF is the double count.

## Figures

These come from `signoff run signoff/int1_sc.toml -j 2` on the six-row array with the 2.08 um Cr and its top plate taken out on metal4 (commit 6a6a04f), which ended SIGNOFF PASS with DRC clean in KLayout and Magic and LVS matching 78 devices and 23 ports, and from `python3 layout/pair_caps.py` on its extraction, which found all 100 pairs within 2% or 0.3 fF.

| Figure | Value |
|---|---|
| Area | 34104 um2 (174.6 um by 195.325 um) |
| Wiring capacitance, all nets | 1470.4 fF |
| Of which across the MIM plates (above) | 610.0 fF |
| int1_ratio.cs_ci_ratio, extracted, tt | 0.50100 |
| int1_ratio.cs_ci_ratio, extracted, ss_hot | 0.50081 |
| int1_ratio.cs_ci_ratio, extracted, ss_cold | 0.50081 |
| int1_ratio.cs_ci_ratio, extracted, ff_cold | 0.50137 |

With Cr's T-network added below the array, the cell measures 174.6 um by 340.925 um (59526 um2) with 2615.9 fF of wiring, and its charge ratio reads 0.50079, 0.50061, 0.50061 and 0.50109 at the four corners (note "Cr against Ci1 over the corners", section Runs).

The first cut's array (commit 0dbc786) had an area of 21218 um2, 827.2 fF of wiring capacitance and a ratio of 0.50246 at tt.

The planted fault that leaves one Ci1 unit (CIP3) off SUMP is caught by LVS (7 MIM groups in the layout against 6 in the schematic). The one that draws seven of the eight Cs1 units of each side as dummies is aimed at the model's rows.

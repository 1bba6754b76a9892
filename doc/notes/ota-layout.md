# OTA layout

The OTA is drawn in three rows of kit MOSFETs, each device with its own guard ring from the kit's generator, and one row of res_high_po units below them. The PMOS row sits in a VDD well, the input pair in its own well on TAIL, and every NMOS in one row whose rings all go to VSS. The input pair is split into four quarters in ABBA order. The load, cascode and CMFB switch devices, the NMOS core, the two degeneration resistors and every route of a differential net are mirrored about the centre of the tail device, and the switch chains and the four CMFB capacitors are mirrored about the VCM column. Source and drain straps run in metal2 across the fingers, links between rows in metal3, and the four CMFB capacitors sit below the NMOS row, right of the resistors.

The resistor row holds RSP and RSN either side of the axis and the replica's seven units (RR1 to RR7) under the bias devices. Each unit is the kit's res_high_po_0p35 cell with its own guard ring, and neighbours share a ring side (1.48 um pitch). The sink sources are strapped on the fourth metal2 level of the NMOS row (SRP, SRN) and go down on metal3 to the heads of RSP and RSN. MNR's source goes down to the head of RR1, and the chain runs down and up through metal1 links to RR7. The feet of RSP, RSN and RR7 and the rings are tied to a metal2 strap under the row, which joins the NMOS row's VSS strap on the axis.

The sections below record the failures met while drawing, in order. The first ones describe the first cut, with 57 uA and no resistors.

## Guard rings of unequal height

### What failed

Magic refused the first placement with "This layer can't abut or partially overlap between subcells" where two devices of different width per finger shared a guard-ring side, for example MN2 beside MN1.

### Cause

The generator draws the ring's contact layer along each side. Two rings of unequal height that share a side overlap only in part, which Magic does not allow between subcells.

### Fix

Neighbours of unequal height keep a 0.6 um gap, and each ring gets its own ties to its strap. In the PMOS row the n-well is filled across each gap, because two well pieces 0.6 um apart break the 1.27 um well spacing.

## Via2 enclosure

### What failed

The first cut had 428 via2.4a and 150 met3.4 errors in Magic.

### Cause

A via2 contact area of 0.32 um with metal2 flush to it leaves the cut's metal2 enclosure short on one pair of sides, and the metal3 link of the same width leaves no metal3 beyond the contact area.

### Fix

Each via2 is a 0.28 um contact area with 0.05 um of metal2 beyond it on two sides and metal3 0.34 um wide.

## MIM top-plate via

### What failed

Magic reported capm.11 on the two larger capacitors.

### Cause

The via3 that takes each top plate down to metal3 sat 0.8 um above the capacitor's metal3 plate, and its metal3 is an unrelated net there.

### Fix

The via3 now sits 1.6 um above the plate.

## CMFB gate left open

### What failed

LVS found 29 nets in the layout against 28 in the schematic. The gates of MNSP and MNSN formed a net of their own, apart from CMC.

### Cause

The stub from their gate bar down to the CMC strap was placed by its index in the list of guard-ring lines. The gaps for unequal rings added lines to that list, so the stub landed in a gap between two other devices.

### Fix

The stub uses the line between MNSP and MNSN. LVS then matched.

## Mirrored routes

### What failed

The C-only extraction gave the two halves of each differential pair different wiring capacitance, by up to 2.8 fF on OUTP against OUTN. The isolation bench turns such a difference to VSS and VDD on the summing nodes and outputs into a differential charge, and it read 32.8 uV against its 30 uV limit at ff_cold on the extracted core.

### Cause

Only the PMOS row and the input pair were centred on the tail. The NMOS core sat 6.7 um right of that axis, so the OUTP, OUTN, FP and FN columns had no mirror partners, and the VBN column ran down between them. FP and FN had straps of different length on different levels, INP ran alone along the edge of the NMOS row while INN stayed inside the pair, and bias lines ended part way across the core. The capacitors were centred 19.5 um left of the switch chains, so SENSEP, RAP and RBP had much longer feeds than their partners, each on its own level.

### Fix

The layout now has two mirror axes, the centre of MPT for the core and the VCM column for the switches and capacitors.

- The NMOS core (MNCP, MNSP, MNSN, MNCN) is centred on MPT, with the bias devices to its left. Every bias column stays left of the core, and the VBP, VBPC, VBNC and CMC lines run across its whole width.
- The right-hand quarters of the input pair (M2B, M1B) are wired with their stripes in mirrored order. FN and FP have straps of equal length, each between two TAIL straps, and the TAIL column sits on the axis.
- The gate tracks of INP and INN change places at the axis, so each runs next to the NMOS row for half its length.
- The B switch chain is split around the A chain, the capacitors are centred under the VCM column with CRN and CCN flipped, and each P/N pair of feeds shares a level.
- The phase lines, VBN and CMC run as far past the last switch column as past the first, and a short VDD stub mirrors the end of the PMOS row's VDD strap.

Device sizes, finger counts, guard rings and the schematic are unchanged. The cell grew from 2005.6 to 2434.8 um2, mostly for the capacitors under the switches.

The table gives each pair's wiring capacitance in fF, P side first, before and after. It was made with `signoff extract signoff/ota.toml ota --to build/ext` and `python3 layout/pair_caps.py build/ext/ota.spice`, which also prints every part between nets and flags any pair that differs by more than 3% or 0.3 fF, whichever is larger.

| Pair | Part | Before | After |
|---|---|---|---|
| OUTP / OUTN | total | 9.36 / 6.61 | 7.75 / 7.76 |
| OUTP / OUTN | to VSS | 0.64 / 0.93 | 0.72 / 0.93 |
| OUTP / OUTN | to VDD | 0.92 / 0.45 | 0.61 / 0.61 |
| INP / INN | total | 5.80 / 4.96 | 6.64 / 6.60 |
| INP / INN | to VSS | 0.95 / 0.24 | 0.66 / 0.56 |
| INP / INN | to VDD | 0.015 / 0.014 | 0.015 / 0.014 |
| fp / fn | total | 10.39 / 11.85 | 11.93 / 12.22 |
| fp / fn | to tail | 4.83 / 5.77 | 6.85 / 7.12 |
| SENSEP / SENSEN | total | 13.52 / 11.88 | 11.76 / 11.65 |
| SENSEP / SENSEN | to cmc | 5.33 / 6.34 | 5.63 / 5.62 |
| SENSEP / SENSEN | to VSS | 3.18 / 2.14 | 2.60 / 2.80 |
| pcp / pcn | total | 10.71 / 9.39 | 9.79 / 9.65 |
| rap / ran | total | 11.44 / 10.77 | 9.09 / 9.08 |
| rbp / rbn | total | 10.42 / 9.22 | 7.45 / 7.45 |

Every part is now within tolerance. The largest remaining differences are OUTN's 0.20 fF more to VSS, where OUTP is partly shielded by the bias columns left of the core, and pcp's 0.22 fF more to VDD. These are from the neighbours of the core, which are not mirrored, and not from the routes. The isolation bench was not rerun on this layout.

## Degenerated sinks and the wider core

The second cut put 40 uA in the tail, 15 uA in each output branch and 35 uA in each sink, with the sinks at 28/2 um in seven fingers and degenerated by res_high_po (see the note on the first integrator's sampled noise). Every finger stays 4 um wide in the NMOS row, so the lines under the row keep their places, but the NMOS core grew from about 15 um to 38 um, wider than the PMOS row's core.

### What failed

- The NMOS switch chain, placed from the PMOS chain's position, overlapped the right end of the wider core.
- MNR (4 um fingers) abutted MNB (2 um fingers), and KLayout and Magic reported licon.2 where the two rings' contact columns overlapped in part.
- LVS split VBP, VBPC, OUTP, OUTN, FP and FN. Their columns now stood outside the PMOS row and the input pair, so the via onto the VBP gate line and the straps of MPCP, MPCN and the pair's drains no longer reached them.
- pair_caps.py then gave OUTP 0.49 fF more than OUTN, FP 0.35 fF more to VBPC than FN and FP 0.34 fF less to TAIL than FN.

### Cause

The columns of OUTP and OUTN at the outer drain stripes of the cascodes, 19 um from the axis, ran under MP4's drain (VBN) on the left and in open space on the right. The fold lines of the pair, extended to the new FP and FN columns, left the TAIL straps that screen them inside the pair's row, so FP, one level nearer the VBPC line, coupled to it and FN did not.

### Fix

- The switch chains start 7 um further right (chain_shift), and the PMOS row's well is filled up to them.
- MNR keeps a gap from MNB, and MNCP abuts MNR, since both have 4 um fingers.
- MPB's drain joins its own gate bar (diode), and the strap of each cascode and of each pair drain reaches its column.
- The output columns sit at the inner edge of the NMOS cascodes, under the PMOS cascodes, and the VBP gate line runs as far right of the axis as left of it.
- FP and FN are strapped from their columns to the far side of the pair, mirror images of each other, and the three TAIL straps run out past both columns.

The cell grew from 2434.8 to 3633.7 um2 (90.47 um by 40.165 um). pair_caps.py then found every one of the 80 pairs within 3% or 0.3 fF. The largest differences left are FP's 0.29 fF less to TAIL than FN's and pcp's 0.21 fF more than pcn's, most of it to VDD.

## Figures

The run `signoff run signoff/ota.toml -j 1` on the second cut ended SIGNOFF PASS, with Magic and KLayout DRC clean and LVS matched. Its own row, the DC gain at 0.4 V differential output in PH2 on the extracted netlist, read 65.09 dB at tt, 64.57 dB at ss_hot, 66.48 dB at ss_cold and 64.45 dB at ff_cold (commit 278f869).

The first cut's figures were an area of 2434.8 um2, 229.3 fF of extracted wiring capacitance and a DC gain of 63.14 dB at tt, 62.69 dB at ss_hot, 64.54 dB at ss_cold and 63.02 dB at ff_cold.

## Loop margins with the drawn OTA

You cannot run the stability bench on the extracted OTA as it stands, because its lone-OTA headroom section probes 40 devices by their schematic names (for example `@m.xotac.xmnb...`), and the extracted netlist renumbers the devices. With those probes replaced by a constant in a scratch copy of the bench and of the models configuration, the extracted OTA of the first cut, before the routes were mirrored, gave these phase margins in degrees, schematic in brackets. They have not been measured on the mirrored layout.

| Corner | ota1_pm | ota1_cm_pm | ota2_pm | ota2_cm_pm |
|---|---|---|---|---|
| tt | 95.1 (96.6) | 97.1 (99.4) | 89.0 (90.5) | 77.6 (73.9) |
| ss_hot | 104.9 (107.7) | 115.2 (116.8) | 85.2 (86.8) | 80.3 (76.1) |
| ss_cold | 106.8 (109.3) | 103.7 (98.6) | 82.6 (84.4) | 79.6 (76.4) |
| ff_cold | 89.7 (91.1) | 91.7 (91.9) | 85.5 (87.1) | 76.6 (72.5) |

# Comparator layout

The comparator is drawn as a PMOS row (pre-charge, latch and its switch), an NMOS row (input pair, tail, latch and the two devices that the integrating nodes drive) and a row of kit standard cells below them. Both transistor rows are mirrored about the tail, and every device has its own guard ring from the kit's generator. The strobe inverter and buffer, the two gating NANDs and the SR latch sit in one standard-cell row, mirrored about the same axis, with a tap cell on each side of each strobe cell. The schematic keeps its sizes. Its 10 fF wire-load estimate on Y is removed, because that route runs between blocks and belongs to the level above.

## Standard-cell supply left floating

### What failed

LVS found a net of eleven PMOS bodies and sources apart from VDD.

### Cause

The VDD strap over the PMOS row reached the supply column, but no via2 joined them, so the standard cells' VPWR rail and their well were connected only to each other.

### Fix

A via2 joins the strap to each supply column. In a later step the strap was also made to span the whole row, after moving the column had left M11's source off it.

## Offset from the drawing

### What failed

The first layout that passed LVS decided a +1 mV input wrongly twice at tt on the extracted netlist, after a -200 mV one, while the schematic decided every input. A sweep of small inputs put the extracted threshold near +0.5 mV, against about -0.1 mV for the schematic.

### Cause

The double-tail stage integrates on DI1 and DI2, and the time at which each falls sets the decision, so a small difference in their capacitance acts as an input offset. In the first layout the strobe columns (CMPB and CMPD) ran beside DI1 alone and coupled 0.85 fF and 0.76 fF into it, and none into DI2. Once the columns were mirrored, DI1 still carried 0.1 to 0.2 fF more than DI2, because the guard rings were tied on their left sides only and the supply columns stood on one side. Removing every coupling capacitor from the extracted netlist brought the threshold back to the schematic's. Making only the DI1 and DI2 capacitances symmetric brought it to about +0.1 mV, while making only OUTP and OUTN symmetric did not move it. In this stage about 0.2 fF of difference on the integrating nodes shifts the decision by about 0.5 mV.

### Fix

Every signal column is mirrored about the axis of the pair. The inverted strobe runs on the axis, and the delayed strobe runs in two columns outside the DI columns. Two VSS shields in metal2 keep the latch outputs' cross connections away from the integrating nodes and from the strobe. Each guard ring is tied on both sides, and the supply columns stand on both sides of the cell. DI1 and DI2 now carry 4.927 fF and 4.926 fF of wiring. On the extracted netlist the decision threshold lies between 0 and +0.2 mV at every corner, and the schematic's lies between -0.2 mV and 0.

## Mirrored latch

### What failed

In the whole converter, simulated from the extraction, the bit disagreed with the sign of the second integrator in a few cycles with 1 mV to 3 mV at the comparator input, all with the same sign at one corner. DI1 and DI2 were matched, but the regenerating nodes and the SR latch were not. OUTP carried 0.28 fF more wiring than OUTN, 0.12 fF more to the delayed strobe and 0.08 fF more to the tail, and SETB carried 0.29 fF more than RSTB.

### Cause

The columns were mirrored, but the straps and cells between them were not.

- The cross-coupled gate straps of the latch lay one above the other, so OUTN ran nearer the PMOS row (VDD and LTOP) and OUTP nearer the strobe gates.
- The OUTP and OUTN columns lay over the tail device's two stripes, which are the tail on the left and VSS on the right.
- The strobe buffer's output column ran beside OUTP alone.
- The standard cells were all drawn unflipped in the order inverter, buffer, gating NANDs, SR latch, so the left half of the row was not the image of the right half.

### Fix

The standard-cell row is now placed symmetrically about the axis. The SR latch's two NANDs meet on the axis, and the gating NANDs sit beside them. The right-hand NANDs are flipped, so each pin lies at the mirror position of its partner. The inverter is flipped and sits at the left end, and the buffer sits at the right end, each between two tap cells, with its CMP input facing the gates. The buffer's output joins the right CMPD column directly, and a matching stub is drawn on the left. The inverted strobe leaves the axis and runs in two columns 1.6 um either side of it.

Each pair of cross-coupled straps (the PMOS latch gates, the NMOS latch gates, Y and YB) now swaps levels on the axis. Each net runs on the upper strap on one half and on the lower strap on the other half, so both nets see the same surroundings. One net crosses over the other in metal3 at the crossing, and the other stays in metal2. The OUTP and OUTN columns moved out to the gaps between the input pair and the tail device, 0.87 um from the stripes on both sides.

The tail device (M7) and the LTOP switch (M12) are single devices on the axis, so their source and drain stripes cannot be mirrored. Their remaining effect on every pair is within the tolerance.

### Results

The table gives wiring capacitance in fF, P side against N side, before and after. Every P/N pair must match within 3% or 0.05 fF, whichever is larger.

| P pair | N pair | P before | N before | P after | N after |
|---|---|---|---|---|---|
| outp total | outn total | 9.48 | 9.20 | 10.74 | 10.79 |
| di1 total | di2 total | 4.93 | 4.93 | 5.32 | 5.32 |
| setb total | rstb total | 1.70 | 1.41 | 1.75 | 1.72 |
| Y total | YB total | 1.80 | 1.92 | 2.25 | 2.25 |
| outp-VDD | outn-VDD | 1.09 | 1.18 | 1.28 | 1.31 |
| outp-cmpd | outn-cmpd | 0.55 | 0.43 | 0.49 | 0.51 |
| outp-ltop | outn-ltop | 0.34 | 0.39 | 0.35 | 0.34 |
| outp-tail | outn-tail | 0.31 | 0.23 | 0.18 | 0.17 |
| setb-Y | rstb-YB | 0.26 | 0.14 | 0.18 | 0.18 |
| setb-YB | rstb-Y | 0.23 | 0.06 | 0.26 | 0.22 |
| outp-YB | outn-Y | 0.13 | 0.02 | 0.16 | 0.18 |
| Y-VDD | YB-VDD | 0.46 | 0.41 | 0.46 | 0.47 |
| Y-VSS | YB-VSS | 0.35 | 0.37 | 0.37 | 0.32 |
| Y-CMP | YB-CMP | 0.03 | 0.09 | 0.04 | 0.03 |

Before the change, 11 of 54 pairs were outside the tolerance. After it, 1 of 56 is outside (Y-VSS against YB-VSS, 0.055 fF apart). Every part of OUTP/OUTN, DI1/DI2 and SETB/RSTB is within the tolerance.

The net that crosses over in metal3 gains about 0.055 fF to VSS. If YB crosses over instead of Y, the excess moves to YB. YB's lower strap runs 0.3 um past its pin towards OUTP, which brings the Y and YB totals and the OUTP-YB and OUTN-Y parts together, but it does not reach VSS. Extra metal3 on YB was also tried. It closed the VSS gap, but each version moved SETB-YB or CMPB-YB outside the tolerance instead.

The whole converter has not been simulated again from the new extraction, so it is not yet known whether its wrong bits are gone.

The crossings and the longer columns raised the cell's wiring from 60.3 fF to 64.1 fF. DI1 and DI2 each went from 4.93 fF to 5.32 fF, and OUTP and OUTN each gained about 1.4 fF.

Run these to get the figures:

```
make netlists build/gds/comparator.gds
signoff extract signoff/comparator.toml comparator --to build/ext
python3 layout/pair_caps.py build/ext/comparator.spice
```

The script takes the cell's mirror map and tolerance from the netlist's subcircuit name (comparator or int1_sc), lists each pair beside its mirror (and, for the comparator, each net's total first), and exits non-zero if any pair is outside the tolerance. The before figures come from the same steps on the layout script of commit 88cdebc.

## Figures

The run `signoff run signoff/comparator.toml -j 1` at commit 40e4df2 ended SIGNOFF PASS with DRC clean in KLayout and Magic and LVS matching 34 devices and 7 ports. The cell's area is 458.7 um2 and its extracted wiring capacitance is 64.1 fF. The comparator_small bench made no wrong decision at any of the four corners.

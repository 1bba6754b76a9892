# Comparator layout

The comparator is drawn as a PMOS row (pre-charge, latch and its switch), an NMOS row (input pair, tail, latch and the two devices that the integrating nodes drive) and a row of kit standard cells below them. Both transistor rows are mirrored about the tail, and every device has its own guard ring from the kit's generator. The strobe inverter and buffer, the two gating NANDs and the SR latch sit in one standard-cell row between two tap cells. The schematic keeps its sizes. Its 10 fF wire-load estimate on Y is removed, because that route runs between blocks and belongs to the level above.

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

## Figures

The run `signoff run signoff/comparator.toml` at commit 51acf37 ended SIGNOFF PASS. The cell's area is 458.7 um2 and its extracted wiring capacitance is 60.3 fF. The comparator_small bench made no wrong decision at any of the four corners.

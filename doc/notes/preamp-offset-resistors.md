# Preamp offset from resistor mismatch

## What failed

preamp_offset with 20 mismatch samples at tt gave a sigma of 17.1 mV at the output, so the 3-sigma offset was about 51 mV against the 30 mV budget.

## Cause

The offset came from the degeneration resistors, not from the transistors. Rs carries the pair's 70 uA of DC and Rd the sinks' 85 uA, and both were short res_high_po_1p41 pieces of 13 to 17 um2. A 1 % mismatch of Rd alone moves one sink by about 0.7 uA, which is about 3 mV at the G1 input and 16 mV at the output.

## Fix

Each Rs is made of four equal res_high_po_1p41 units, two in series and two in parallel, so that it keeps the width of R1 and its ratio to R1. Each Rd is one res_high_po_5p73 of the same value, with 18 times the area. The sigma fell to between 5.6 and 7.5 mV over the corners, and the mean plus 3 sigma to 24 mV or less.

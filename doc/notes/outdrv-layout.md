# Output driver layout

## What failed

The first GDS of outdrv failed two checks of `signoff run signoff/outdrv.toml`. KLayout reported four nsdm.1 violations (n+ implant spacing under 0.38 um) along the top edge of the row, at the two tap cells and at the left edge of the pad stage. LVS and extraction stopped on "the port VDD has no label on a drawn shape of the top cell", and the same for VSS.

## Cause

The PMOS devices of the delay chain and the pad stage sat 0.38 um above the row, so that their n-wells overlapped the row's n-well. The n+ implant around the n-tap guard ring of each device then came closer than 0.38 um to the n+ implant of the tap cells' n-taps. Magic's rules do not flag this pair, so only the kit's KLayout deck found it.

The VDD and VSS labels sat on the VPWR and VGND rails, which belong to the kit cells. Signoff reads a port only from a label on a shape drawn in the top cell.

## Fix

The PMOS devices moved up by 0.3 um, and one n-well rectangle drawn in the top cell joins their wells to the row's well across the gap. A short piece of metal1 drawn in the top cell over the left end of each rail carries the VDD and VSS labels.

## Results

With both fixes, `signoff run signoff/outdrv.toml` ends SIGNOFF PASS at commit 75f54b7: DRC clean in KLayout and Magic, 44 devices and 5 ports matched, 340.56 um2 and 76.79 fF of extracted wiring capacitance. The delay from the fall of PH1E to the DOUT edge into 20 pF, on the extracted netlist, is below. Each run took 3 to 5 s.

| Corner | Delay (ns) |
|---|---|
| ff_cold | 6.09 to 6.46 |
| tt | 9.55 to 9.90 |
| ss_cold | 12.74 to 13.60 |
| ss_hot | 14.56 to 14.83 |

ss_hot keeps only 0.17 ns inside the 15 ns bound. Its bench has no pad or rail bounce, so the whole-circuit isolation run is still the judge of the edge on real rails.

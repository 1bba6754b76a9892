# Clock generator layout

## What failed

The first Magic script of clkgen gave Magic DRC errors around the four MIM capacitors of the RC sections: capm.11 (MIM capacitor to unrelated metal3 under 1.34 um) and met3.3d (metal3 to metal3 wider than 3 um under 0.4 um), at the metal3 islands that take each top plate down from metal4. After those were moved, signoff's full Magic rules still found met3.3c (metal3 attached to a wide plate, spacing under 0.4 um) at the metal3 bridge between the gap and lead capacitors' bottom plates.

## Cause

Each top plate was brought out on a metal4 strip to a via3 and a metal3 island 0.3 to 0.5 um above the bottom plate. That clears the plain metal3 spacing but not the 1.34 um that the kit asks between the capacitor and any other net's metal3. The bridge between the bottom plates was 0.6 um tall, so it formed narrow notches with the two plates' edges, which the interactive check did not flag and the full rules did.

## Fix

The metal4 strips now run up to a via stack whose metal3 keeps 1.45 um from the capacitor's edge, where the resistor's contact and the route to the restoring buffer meet them. The bridge spans the full height of the smaller bottom plate, so no notch is left.

## Results

`signoff run signoff/clkgen.toml` ends SIGNOFF PASS at commit 75f54b7: DRC clean in KLayout and Magic, 151 devices and 17 ports matched, 1297.05 um2 and 114.31 fF of extracted wiring capacitance. Each corner's run took 5 to 9 s. The gap between the fall of one late phase and the rise of the other, both directions over two cycles with 120 fF on each phase, is below.

| Corner | Gap (ns) |
|---|---|
| ff_cold | 5.58 to 5.69 |
| tt | 7.95 to 8.04 |
| ss_hot | 12.03 to 12.21 |
| ss_cold | 14.52 to 14.78 |

Phase 2 is drawn as the mirror image of phase 1 about the shared VPWR rail, so the two phases see the same wiring. The extracted wiring capacitance is 4.26 fF on PH1 against 4.06 fF on PH2 (each carries the route to the other phase's gate), 1.39 fF on PH1B against 1.36 fF on PH2B, 1.15 fF on each early phase and 1.41 fF on each early complement.

# int1_sc layout

## Floorplan

The capacitors sit in one array of 10 by 5 unit MIMs of 11 um by 11 um. The middle three rows hold Ci1, Cs1 and Ci1, eight units each, and the outer ring of 26 units are dummies with both plates on VSS. Each row interleaves the two sides in the order ABBABAAB (BAABABBA in the upper Ci1 row), so Cs1 and Ci1 of both sides share the array's centre, and the right half of the array is the mirror image of the left with the sides exchanged. Top plates run down and bottom plates up on metal4 to metal5 tracks in the channels between rows. The tracks end on metal4 join lines, P side on the left and N side on the right.

The switches sit in one row below the array, P side on the left and N side mirrored on the right, with CRP and CRN either side of the axis. Every transistor has the kit generator's own guard ring, tied through metal2 rails to VSS (NMOS) or VDD (PMOS wells). A ring of substrate taps round the array is tied to VSS with the dummies. VSS is the only substrate tie.

The schematic needed no change, because LVS drops the shorted dummies.

## Failures met while drawing

**Bench operating point.** The first charge-ratio bench held the summing nodes at VCMI through 1 Gohm to VCMI. The outputs then sat at 9.9 V at tt, because the off switches' leakage moved the summing nodes by about 1 mV and the stand-in amplifier's gain of 1e4 multiplied it. A 1 Gohm resistor straight across Ci1 fixed that but left the outputs at VCMI. The bench now returns each summing node to VCMI plus the output's distance from VCM, so the operating point puts the outputs at VCM (0.9009 V at tt). The ratio read 0.50064 and 0.50059 before and after, so the figure was never wrong, only the levels.

**Track order.** The channel tracks were first drawn in the same order for both sides (OUTP, OUTN, TP, TN from the bottom). Extraction then gave 5.3 fF from OUTN to TP and less than 2.5 fF from OUTP to TN, because OUTN lay beside TP and OUTP did not lie beside TN. The tracks are now in mirrored order (OUTP, TP, TN, OUTN and BP, SUMP, SUMN, BN). The two sides still differ, with 8.8 fF from OUTP to TP against 12.3 fF from OUTN to TN, because the stubs to the outer tracks cross the inner ones. You need per-side channels to remove that, which would cost another channel per row.

## Extraction

Magic's kit extraction adds about 12 fF across the plates of every unit on top of the MIM device (96.2 fF from OUTP to SUMP over eight units, 52.4 fF from TP to BP over four). That is the metal4-over-metal3 overlap rate (84.03 aF/um2 and 70.52 aF/um on the sides) applied to the 10.6 um square of metal4 on each top plate. Because the cap layer lies between those plates and is itself the top plate, this is probably counted twice. It raises Cs1 and Ci1 by nearly the same share, so the ratio moves by only 0.4%, but you should expect each integrator capacitor to read about 5% high in any extracted bench.

## Figures

These come from `signoff run signoff/int1_sc.toml` at commit 4f7c4a2, which ended SIGNOFF PASS with DRC clean in KLayout and Magic and LVS matching 54 devices and 23 ports.

| Figure | Value |
|---|---|
| Area | 21297 um2 (174.6 um by 121.975 um) |
| Wiring capacitance, all nets | 842.5 fF |
| Of which across the MIM plates (above) | 295.2 fF |
| int1_ratio.cs_ci_ratio, schematic, tt | 0.50059 |
| int1_ratio.cs_ci_ratio, extracted, tt | 0.50246 |
| int1_ratio.cs_ci_ratio, extracted, ss_hot | 0.50211 |
| int1_ratio.cs_ci_ratio, extracted, ss_cold | 0.50211 |
| int1_ratio.cs_ci_ratio, extracted, ff_cold | 0.50304 |

Each corner of the bench runs in about 0.6 s on one thread. The planted fault that leaves one Ci1 unit off SUMP is caught by LVS (7 MIM groups in the layout against 6 in the schematic).

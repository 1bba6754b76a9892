# Schematic drawings

Every leaf schematic in xschem/ is a circuit diagram. The signal runs from left to right, VDD is at the top and VSS at the bottom, matched pairs and the two halves of a differential path are drawn as mirror images, and nets inside a cell are drawn as wires. Labels are used for ports, for clock phases and bias lines that run across the cell, and as a single name tag on a wired net, which `make netlists` needs because it refuses an unnamed net. The reason for each size stays beside its device.

## Cells

The comparator was redrawn whole on this branch. It reads from the inputs on the left through the starved input stage, the latch stage with its cross-coupled pair in an X, and the release devices to the gating NANDs and the SR latch on the right. The other cells were already wired drawings, and each was brought to the rules above where it fell short.

| Cell | Change on this branch | Rendered |
|---|---|---|
| comparator | redrawn whole | yes |
| prefb | none, already a circuit drawing | yes |
| decap | damping resistors spaced apart, ports turned outward | yes |
| outdrv | VDD and VSS rails in place of labels at each device, Y moved to the flop's left | yes |
| int2_sc | switch notes staggered so that they no longer overlap | yes |
| ota | none, already a circuit drawing | yes |
| int1_sc | switch notes staggered so that they no longer overlap | yes |
| a1 | first-stage output O1P and the sense nets SENP and SENN wired instead of joined by labels | yes |
| g1 | bias, tail, CMFB, clamp and INIT groups drawn as wired circuits | yes |
| clkgen | phase notes moved off the output port labels | yes |

The labels that still join nets are clock phases and bias lines: CMP, CMPB and CMPD in the comparator, CMC and TB in a1, VBP, VBPC, VBN, VBNC and CMC in the OTA, and PBIAS, NBIAS, NCAS, PCAS, PCMFB, IB, TAIL and INIT in G1.

G1 was redrawn after the other cells. The folding signal path keeps its mirrored columns, and the tail now hangs from the VDD rail above the pair, from RT1 and RT2 through MTAIL to the two quads of source resistors. The bias group on the left is drawn as mirror columns between the rails, with the PMOS devices and their degeneration at the top, the IB mirror at the bottom on a common gate line, and the PBIAS gate line across the top. The FX divider sits beside the cascode replica. Each input clamp is two chains of six wired diodes, one from the input down to VSS and one up from VSS to the input, with the INIT switch beside it, and the REF capacitor sits next to the INN switch. The CMFB pair is mirrored with its diode loads above and its tail below, fed by the sense resistors on its left. The internal nets of the diode chains and the degeneration nodes carry a single name tag each. The resistor quads are drawn 100 units apart, so the body labels still touch the text of the resistor beside them, as in the sink degeneration quads.

## Netlist check

The reference netlists were written by `make netlists` in the worktree before any schematic was edited, at commit 3b3d953. After each edit the cell was netlisted again with `make netlists` and compared with its reference by netgen 1.5.321 with the kit's setup file:

    netgen -batch lvs "new.spice CELL" "ref.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt

xschem writes the top cell's `.subckt` and `.ends` lines as comments (`**.subckt`), so these two lines were uncommented in both files first, or netgen finds no cell of that name. Two further checks were made on the same files, because netgen matches ports by name and compares only the parameters that its setup file names: the `.subckt` line, which gives the port order that the SPICE levels above rely on, must be equal, and the instance lines, joined across continuations and sorted, must be equal as text, which holds every device name, model, net name and parameter.

The last run of all ten cells, on the schematics as committed, gave:

| Cell | netgen | Port order | Instance lines |
|---|---|---|---|
| comparator | Circuits match uniquely | equal | equal |
| prefb | Circuits match uniquely | equal | equal |
| decap | Circuits match uniquely | equal | equal |
| outdrv | Circuits match uniquely | equal | equal |
| int2_sc | Circuits match uniquely | equal | equal |
| ota | Circuits match uniquely | equal | equal |
| int1_sc | Circuits match uniquely | equal | equal |
| a1 | Circuits match uniquely | equal | equal |
| g1 | Circuits match uniquely | equal | equal |
| clkgen | Circuits match uniquely | equal | equal |

G1 was checked again after its redraw, against the netlist that `make netlists` wrote at commit 5570d09 before the edit. A script compared the two netlists device by device, by instance name, node order, model and parameters, and compared the `.subckt` line. It found every device and the port order identical, and netgen again reported "Circuits match uniquely".

netgen reported no property errors for any cell. No simulation was run, because the netlists are unchanged.

## Pictures

`make schematics` runs doc/schematic_png.py, which exports each listed cell from xschem to SVG with the light colour scheme (`set dark_colorscheme 0`, with darker `light_colors`) and converts it with /usr/local/bin/convert to doc/schematic_CELL.png, 900 pixels wide. The script frames the drawing from the schematic file itself, because xschem's full view cuts off the end of long text lines when it runs without X. ImageMagick's own SVG renderer needs three workarounds, which the script applies. The font is named (DejaVu-Sans), or the renderer stops at the first text. Each element's layer style is written onto the element, or the renderer fails on a large drawing with "vector graphics nested too deeply". Every line, arc and unfilled circle is redrawn as a filled band 3 schematic units wide, because the renderer fills shapes but draws no strokes, which would leave lines one pixel wide and the arcs of the gate symbols and the bubbles missing.

The comparator, prefb, decap and outdrv read well at 900 pixels. The wide cells (int2_sc, ota, int1_sc, a1, clkgen and g1) show their structure at that size, but their device labels are too small to read, so you should open the schematic in xschem for the sizes.

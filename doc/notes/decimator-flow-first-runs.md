# Decimator in the stock flow, first runs

## Signed output port

### What failed

The first run of `flow/decimator_flow.sh` stopped after synthesis. OpenROAD read the synthesised netlist 1_2_yosys.v with "[ERROR STA-0171] ... line 18, syntax error".

### Cause

Line 18 is `output signed [18:0] dout;`. Yosys keeps the `signed` of the RTL port in the netlist that it writes, and the netlist reader of OpenROAD does not accept `signed` on a port declaration.

### Fix

The port is declared `output logic [18:0] dout` without `signed`, and the comb outputs inside the decimator stay signed. The word is still two's complement, as the testbench reads it.

## Slack of each corner

### What failed

The second run routed clean, but `flow/corner_slacks.tcl` wrote a setup slack of -243.90 ns at the slow corner and -237.35 ns at the fast corner, while the flow's final report gave a worst setup slack of 146.86 ns.

### Cause

The script took the slack of the worst path end's path object (`[[$end path] slack]`) after `find_timing_paths -scenes CORNER`. That object carries no required time, so for setup it read minus the arrival time (243.90 ns from the din input). A session on the final database showed the path end's own slack (`[$end slack]`) as 146.86 ns at slow and 153.22 ns at fast, and the hold figures moved as well (1.64 ns from the path object against 0.83 ns from the path end at slow).

### Fix

The script reads `[$end slack]`. `flow/flow_figures.py` now compares the worst of the two corners with the flow's own metrics (finish__timing__setup__ws and finish__timing__hold__ws in 6_report.json) and fails if they differ by more than 2 ps, so a wrong reading of this kind stops the bench.

# Where the converter's time points go

## What failed

The long transistor record could not be run within a working day. `make long` at commit 66f2e89 ran for 70 minutes at tt, beside a clean-clone CI, and was then ended by a kill of its ngspice process: its memory grew by about 300 kB a minute, which at the 48 bytes a time point of its six saved vectors is about 6,500 accepted points a minute. The converter takes about 800 accepted points a cycle (below), so the 4400 cycles need about 3.5 million points: about nine hours beside CI, and about six on an idle machine at the 9,000 points a minute measured below. No transistor SNDR of a long record exists yet (pending converter_long).

## Profile

A copy of the long deck at tt (the extracted comparator, int1_sc, ota, clkgen and outdrv, the schematic rest), run in ngspice directly with the kit's start-up file, on commit 66f2e89's netlist:

- 40.5 us with DOUT and Y saved, beside CI: 76,746 accepted and 28,825 rejected time points (27% of the attempts rejected), 347,123 Newton iterations (3.3 an attempt), 697 s of analysis, of which 479 s device load, 97 s matrix factor and 22 s solve.
- Accepted points a cycle: 202 before the clock starts, 756 from 3 to 14 us, 777 from 14 to 20 us and 799 from 20 to 40.5 us.
- Within a cycle (20 to 40.5 us, 50 bins of 7.8 ns from the rise of CLK): about 320 points in the 23 ns after each edge of CLK, and about 4 points every 7.8 ns in the rest, which is the deck's 2 ns step (ngspice caps the step at the print step when no maximum is given). So about 630 points a cycle follow the two clock edges and about 170 fill the quiet halves.
- 10 us with every node saved (14,986 points, 2.3 minutes, about 9,000 accepted points a minute on a lightly loaded machine): at each of the 9,324 steps after 5 us, the node with the largest step-error proxy (third divided difference of its voltage times the step cubed, over 1e-3 of its value plus 1 uV) lay in clkgen 3,020 times (its RC delay nodes g1_13_rc and g2_13_rc and its clock buffer first), in the preamp 1,328 times (G1's kit-model body nodes and A1's zero nodes), in outdrv about 1,200 times (its delay nodes d_0 to d_2, the flop and its pulse gate), in the comparator 927 times, on DOUT's board node 464 times, in int1_sc 273 times and on CLK's board node 205 times. The proxy is on node voltages; ngspice's own truncation control is on device charges and was not read out, so this ranks the candidates and proves nothing.

- 10 us twice more on an idle machine, with the integrators' outputs and DOUT saved: with the deck's 2 ns cap, 14,986 accepted and 5,010 rejected points in 140 s; with a 10 ns maximum step (`tran 2n 10u 0 10n`), 11,366 and 5,014 in 101 s. The larger cap saves a quarter of the accepted points and none of the rejected ones, but it moves the integrators' outputs at the end of each phase by up to 0.57 mV on int1 and 0.19 mV on int2 within the first 1.8 us of clocking, and the two runs' bits part at 4.95 us.

- The same 10 us with `.option itl4=30` and with `itl4=100` (Newton iterations allowed at a time point before the step is cut, 10 by default) took the same 66,929 iterations, 14,986 accepted and 5,010 rejected points as the deck. So the rejected steps are truncation-error rejections, steps that grew in a quiet stretch and met an edge inside the circuit, not Newton failures.

The runs were made in a scratch folder outside the project, with short Python scripts that read ngspice's raw file; neither was kept.

## What it means

The cost sits at the clock edges, in the cells that make the edges: clkgen's RC delays, the driver's delay chain and flop, the comparator's regeneration, and the pads. A quarter of the attempts are rejected by the truncation test, so each edge inside the circuit, which the source's breakpoints do not announce, is first tried with too long a step. A cheaper converter has to come from fewer or cleaner edges in those cells, or a step control that does not reject, each checked for the same decisions and integrator outputs; the 2 ns cap in the quiet halves costs about a fifth of the points, and lifting it moved the integrators by more than the 0.1 mV to which they follow their difference equations, so it stays. Nothing here is changed yet.

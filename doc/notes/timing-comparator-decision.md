# Comparator decisions against the sign of int2

## What failed

The design review (Review of the first landing, finding 26) found that in the converter at tt the bit disagreed with the sign of int2 in a quarter of the cycles, with int2 up to 190 mV. With the deck's reltol 2e-3 and trtol 15, 13 of 48 decisions were wrong, and 2 of 48 at ngspice's default tolerances. The StrongARM's strong tail (1/0.15 um) pulled DI1 and DI2 to VSS within 2 ns, so the input pair was in deep triode before the outputs had separated, and regeneration started from about 10 mV.

The redesign was run in five versions, each here at tt on a 120-cycle copy of the converter deck (the last 96 cycles read) or on the whole deck (the last 256 cycles read). The count is of decisions against the sign of int2 at the strobe, with the bit read late in PH1.

| Version | Run and tolerances | Decisions against int2 | What the saved nodes showed |
|---|---|---|---|
| StrongARM, starved tail (0.42/4 um), pair 2/0.5 um | 120 cycles, reltol 2e-3, trtol 15 | 18 of 96 | the latch decided and then flipped within one 2 ns time step |
| double tail, inverters into the SR latch | 120 cycles, reltol 2e-3, trtol 15 | 20 of 96 | the same flips |
| double tail, inverters into the SR latch | 120 cycles, reltol 1e-3, trtol 7 | 0 of 96 | Y changed at the fall of CMP in 4 cycles, and the DAC used that bit |
| double tail, CMP-gated nand2 into the SR latch | 320 cycles, reltol 1e-3, trtol 7 | 0 of 256 | Y changed at the fall of CMP in 13 of the last 260 cycles |
| the same, input stage on a buffered copy of CMP | 320 cycles, reltol 1e-3, trtol 7 | 0 of 256 | Y changed at the fall of CMP in 7 of 320 cycles |

## Cause

Three causes were found, and one is still open.

- A StrongARM whose tail is stronger than its input pair loses the input as soon as its inner nodes reach VSS. The pair is then in deep triode and both outputs discharge alike.
- At reltol 2e-3 and trtol 15, ngspice accepts 2 ns steps across the latch's regeneration and across the supply ring at the clock edges. A decided latch could end such a step in the other state. comparator_check, with its 0.2 ns step limit, never showed this.
- The double-tail latch had a race at reset. When CMP fell, DI1 and DI2 rose and the release devices pulled the outputs low while the inverter that switches the latch tail had not yet turned it off, so the low output could rise and set the SR latch the other way.
- With the input stage on a buffered copy of CMP, Y still changes at the fall of CMP in 7 of 320 cycles at tt, and the three of them in the DFT record had clear inputs (int2 of 62, 91 and 96 mV). The cause was not found in the time available. The bit that DOUT carries is taken at PHD, close to the same edge, so it can differ from the bit that the DAC uses.

## Fix

The comparator is a double-tail latch (see the comparator section of the note on clock phases, comparator, output driver and decoupling). The input pair integrates in weak inversion against a starved tail, so its current ratio, not the latch, decides which inner node falls first. In the saved nodes DI1 and DI2 were 13 mV apart for a 1 mV input 2 ns after the strobe (StrongARM version, comparator_check at tt) and 0.51 V apart for 103 mV (double tail, converter at tt), and the latch stage holds its decision through its own tail. The latch tail runs on an inverted copy of CMP and the input stage on a buffered copy, so the latch is off before its outputs reset. CMP gates each latch output into the SR latch. The strobe timing from clkgen is unchanged, and so is its non-overlap.

The converter deck runs at ngspice's default tolerances (see the note on converter tolerances). The converter's post script reads the bit in mid-PH2, where the DAC uses it, so the open failure above shows as wrong_decisions.

## Results

comparator_check at its own tolerance (reltol 1e-3, 0.2 ns step limit), schematic, 20 cycles of inputs from 1 mV to 200 mV of both signs on bouncing rails:

| Figure | tt | ss_hot | ss_cold | ff_cold | tt, reltol 5e-4 |
|---|---|---|---|---|---|
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| decide_ns (1 mV, worst cycle) | 3.01 | 4.12 | 3.38 | 2.18 | 3.01 |
| kick_mv | 4.69 | 3.75 | 4.31 | 5.75 | 4.69 |
| comparator_ua | 0.79 | 0.73 | 0.51 | 0.80 | 0.79 |
| tran_points | 134,090 | 114,520 | 125,960 | 137,580 | 183,670 |
| Wall minutes | 4.8 | 4.4 | 4.6 | 5.4 | 7.3 |

The kick is the differential disturbance on the 10 kohm, 0.25 pF source during the 20 ns after the strobe, most of it after the decision. The comparator draws under 1 uA against the architecture's 3 uA.

Converter at tt, reltol 1e-3, last 256 cycles (242,870 time points, 23.4 minutes):

| Figure | Value | Design |
|---|---|---|
| wrong_decisions | 3 | 0 |
| int1_vin | 0.4992 | 0.5 |
| int1_bit | -0.2000 | -0.2 |
| int1_int2 | -2.467e-3 | -2.5e-3 |
| int2_int1 | 0.2498 | 0.25 |
| int2_bit | -0.1002 | -0.1 |
| int1_fit_rms_mv | 0.149 | |
| int2_fit_rms_mv | 0.255 | |
| err_db | -0.018 | |

Halving reltol moved decide_ns at tt by under 0.01 ns and kick_mv by 0.002 mV. clkgen_check, isolation and startup were not rerun with this comparator, and the converter was not run at ss_hot or ss_cold.

## Latch flips under trapezoidal steps

The cause of the remaining flips was found on the extracted core. A copy of the converter deck at tt (reltol 1e-3, 2 ns step limit) saved the comparator's inner nodes from 3 us on. In each flagged cycle the latch had decided within 5 ns of the strobe and held OUTP and OUTN at the rails for 180 ns. Then, in one accepted step of about 1.6 ns just before the fall of CMP, OUTP went from 1.80 V to 0.61 V and OUTN from 0 V to 0.92 V, with DI1, DI2 and the tail at VSS and CMP still high. Nothing in the circuit moves at that instant, so this is no physical event. The trapezoidal rule does not damp the fast, stiff modes of a latch at rail when it takes steps far longer than their time constants, and the die supplies in the same runs alternate in sign from step to step. Such a step can end with the latch in its other state, and the SR latch then passes the wrong bit to the DAC.

The same deck was run with only the integration method changed, over the cycles from 5 to 40 us (about 90 decisions). A decision counts as wrong or flipped where the bit in mid-PH2 disagrees with the sign of int2 at the strobe or Y changes at the fall of CMP.

| Integration | Wrong or flipped decisions | int2 at the strobe in those cycles, mV | Accepted time points |
|---|---|---|---|
| trapezoidal (ngspice default) | 6 | -4.2, +57.3, -22.9, +57.4, +373.3, +450.0 | 87,579 to 54 us |
| trapezoidal, xmu 0.45 | 11 | from -252.2 to +355.0 | 42,864 to 40 us |
| Gear, order 2 | 2 | -1.2, +0.7 | 62,491 to 40 us |

With Gear integration the only disagreements are at about 1 mV, which is inside the comparator's kick and the int2 settling at the strobe. The converter deck and its long copy therefore run with `method=gear`. The other benches keep the trapezoidal rule and were not rerun with Gear.

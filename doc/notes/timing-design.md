# Clock phases, comparator, output driver and decoupling

## Clock phases (clkgen)

Two cross-coupled nor2 gates start the phases from CLK and its complement. Each phase waits for the other's late output to fall, then passes an RC section (30 kohm of res_high_po_0p35 into 0.2 pF of cap_mim_m3_1) and a buf_1, which set the non-overlap. The early phase (PH1E, PH2E) is taken there and the late phase (PH1, PH2) after a second, smaller RC section (10 kohm, 0.1 pF) and buf_1, so the early phase falls first. The first cut used chains of dlygate4sd3_1 cells here, which made the whole circuit too slow to simulate (see the note on the converter's run time). buf_4 and inv_4 cells drive the true and complement outputs. CMP is a buf_2 copy of the late PH1, and DP, DPB, DN and DNB gate a delayed copy of the late PH2 with Y (and2, nand2, nor2 and or2 cells). The copy comes from a dlygate4sd3_1 and also drives PH2B, so that at the end of PH2 the summing switches open before the DAC switches and PH2B's driver add their currents (see the note on sampling isolation at ff_cold). Each output carries a 20 fF wire-load estimate.

## Comparator

The comparator is a double-tail latch. Its input stage is an NMOS pair (2/0.5) on a starved tail (0.42/4), which integrates onto the inner nodes DI1 and DI2 from VDD while CMP is high. The pair runs in weak inversion at a few microamperes, so its current ratio sets which inner node falls first, and the inner nodes separate over nanoseconds before the latch stage responds. The latch stage is a pair of cross-coupled inverters with its own PMOS tail and two release devices on DI1 and DI2 that hold both outputs low until their inner node falls. The latch tail runs on an inverted copy of CMP and the input stage on a buffered copy, so the latch is off before its outputs reset. The latch therefore holds its decision through its own tail, not through the input pair. A nand2 gate with CMP passes each latch output to the NAND SR latch only while CMP is high, because the latch stage can flip while it resets. Both outputs see the same load in either SR latch state. Y is high when INP is above INN. See the note on comparator decisions against the sign of int2 for the failure that led to this design.

## Output driver (outdrv)

An inv_1 turns the falling PH1E into a rising edge with little load on PH1E. Two long-channel inverters (nfet_01v8 0.42/3.5, pfet_01v8 1/3.5, each loaded by the next gate) delay it, and an or2_1 of the first and second stage outputs gives PHD, which is low only from the first stage's edge to the second's after each fall of PH1E. A dfxtp_1 takes Y on the rising PHD, and its master is open only during that short low pulse. An inv_4 drives the pad stage, a 64/0.15 PMOS and 32/0.15 NMOS pair, which gives a 1 to 2 ns edge into the pad and the 20 pF board load. The delay follows the MOSFET corners alone and is 5.2 ns or more at ff_cold and 11.1 ns or less at ss_cold (see the note on the delay chain).

## Decoupling (decap)

24 nfet_01v8 gates of 20 by 20 um (about 80 pF) sit between VSS and an inner node that four res_high_po_5p73 resistors of length 0.5 um connect to VDD. The series resistance is close to critical damping for the 4 nH loop of the two supply pads.

## Results

The table below was measured on the first cut with delay-cell chains. With the RC sections, clkgen_check gives a non-overlap of 7.0 ns at tt, 4.9 ns at ff_cold and 12.7 ns at ss_cold, an early-phase lead of 1.16, 0.83 and 1.88 ns, and a PH1E-to-DOUT delay of 7.7 to 8.1 ns, about 5.6 ns and 11.1 to 12.3 ns at the same corners. ss_hot was not rerun. The driver delay of the present inverter chain is in the note on the delay chain, from its own bench on bouncing rails, and clkgen_check was not rerun with it.


The figures below are from `benches/clkgen_check.sp`, which drives each block from its own ideal supply. The clock comes through 200 ohm, the comparator input is +/-1 mV about 0.9 V through 1 kohm with 0.25 pF, and the phase outputs carry 100 fF (50 fF on the DAC gates). The decap is kicked by a 10 mA, 2 ns current pulse behind both pads.

| Figure | tt | ff_cold | ss_cold | ss_hot |
|---|---|---|---|---|
| Non-overlap PH1 to PH2 (ns) | 6.37 | 4.19 | 5.06 | 5.57 |
| Non-overlap, late to opposite early phase (ns) | 5.10 | 3.36 | 4.00 | 4.46 |
| PH1E and PH2E lead (ns) | 1.22 | 0.80 | 1.07 | 1.22 |
| Comparator decision on 1 mV (ns) | 0.71 | 0.58 | 1.27 | 1.01 |
| PH1E fall to DOUT edge (ns) | 7.09 to 7.43 | 4.80 to 5.16 | 6.32 to 7.63 | 7.05 to 7.42 |
| clkgen supply current (uA) | 7.7 | 8.5 | 7.3 | 19.3 |
| comparator supply current (uA) | 0.16 | 0.17 | 0.13 | 0.15 |
| outdrv supply current, DOUT toggling every cycle (uA) | 51.9 | 57.3 | 46.8 | 51.6 |

The comparator rows of this table were measured on the StrongARM that came before the double-tail latch, and clkgen_check was not rerun. The note on comparator decisions against the sign of int2 has the double-tail latch's figures.

The decap's ring falls by more than 200 dB within 50 ns at every corner, where the limit is 60 dB, and peaks at about 43 mV. CMP rises 0.13 to 0.26 ns after PH1.

## Isolation bench

`benches/isolation.sp` runs the core three times in one ngspice process (toggling driver, quiet driver, quiet driver with its detached pad-stage copy also quiet) and `benches/isolation_post.py` computes the figures from the three waveform files. It starts int1 and OTA1's CMFB in their settled state (see the note on the isolation start) and runs at reltol 1e-5 (see the note on the isolation run time, which also gives the figures and costs).

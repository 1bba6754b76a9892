# Output driver delay from long-channel inverters

## Design

The delay from the fall of PH1E to the DOUT edge is made by two inverters of nfet_01v8 0.42/3.5 and pfet_01v8 1/3.5, between the input inv_1 and the buf_1 that gives PHD. Each inverter is loaded only by the next gate, so the delay goes with the square of the channel length and with the MOSFET corners alone. The first cut used an RC section (res_high_po into a MIM capacitor), whose delay followed the poly sheet and MIM corners, and whose slow ramp into a buf_1 on bouncing rails could double an edge. The buf_1 after the chain turns its 1 to 2.4 ns ramps into a sharp clock for the flop.

The channel length was chosen from a trial copy of the driver at ff_cold and ss_cold, in which the time from the PH1E fall to PHD came to 1.4, 2.8 and 4.6 ns at ff_cold and 3.0, 5.7 and 9.2 ns at ss_cold for L = 2, 3 and 4 um. The flop, the predriver and the pad stage add about 1.7 ns at ff_cold and 2.4 to 4 ns at ss_cold. L = 3.5 um puts the edge in the middle of the window.

## Results

`benches/outdrv_check.sp` drives outdrv from a buf_4 copy of PH1E with 150 fF of switch load, on supplies through the two pads with the decap, and loads DOUT with its pad and 20 pF. It runs four cycles at reltol 1e-4. The figures below are from commit bd29db3.

| Corner | PH1E fall to PHD (ns) | PH1E fall to DOUT (ns) | tran_points | Wall time (min) |
|---|---|---|---|---|
| ff_cold | 3.66 | 5.19 to 5.55 | 77445 | 0.6 |
| tt | 5.84 | 7.85 to 8.23 | 68230 | 0.6 |
| ss_cold | 7.33 | 9.90 to 11.08 | 53011 | 0.6 |
| ss_hot | 9.01 | 11.72 to 12.28 | 52571 | 0.6 |

The window is 4 ns or more at ff_cold and 15 ns or less at ss_cold. ss_hot, which the window does not name, is the slowest corner. The isolation bench counts the edges of PHD and DOUT in each cycle on the shared, bouncing rails and fails on a doubled or missing edge; there, with the whole core on the rails, the least edge delay is 5.15 ns at ff_cold, 7.79 ns at tt, 9.77 ns at ss_cold and 11.61 ns at ss_hot (see the note on the isolation run time). Mismatch samples of outdrv_check were not run.

## Pulse clock

An or2_1 of D_1 and D_2 has since replaced the buf_1, so PHD is a low pulse just after each fall of PH1E, and the first stage is 3.2 um long (see the note on sampling isolation at ff_cold). outdrv_check on the extracted driver at commit fede81c reads 6.06 to 6.39 ns at ff_cold and 14.13 to 14.44 ns at ss_hot, against 6.32 to 6.64 ns and 14.67 to 14.97 ns before.

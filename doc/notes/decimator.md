# Sinc3 decimator

The decimator (rtl/decimator.sv) turns the 2.56 MHz bit stream into 19-bit words at 40 kHz. It is a plain CIC filter: three integrators run at the bit rate, every 64th value of the last one is taken, and three combs run at the word rate. Every register is 20 bits wide and wraps, because a word spans -2^18 to +2^18 and 20 bits hold that range exactly, so the wraps of the integrators cancel in the combs.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | in | 1 | bit clock, 2.56 MHz, rising edge |
| reset | in | 1 | synchronous, active high, clears every register |
| din | in | 1 | the modulator's bit: 1 counts as +1, 0 as -1 |
| dout | out | 19 | word, two's complement |
| dout_valid | out | 1 | high for one cycle in 64 when dout holds a new word |

The port dout is declared without `signed`, because the stock flow's netlist reader refuses a signed port (see the note on the decimator in the stock flow).

## Word format

A word is the sum of the last 190 bits, each taken as +1 or -1 and weighted by the sinc3 coefficients of a decimation by 64, whose sum is 2^18. Divide the word by 2^18 to get the weighted mean of the bits, in units of the modulator's full scale (0.400 V differential peak). The only value outside 19 bits is +2^18, which a frame of all ones gives, and it is clipped to +262143. A frame of all zeros gives -262144 exactly. Because the weights add up to an even number, every word with a full window is even, the clipped one aside.

## Timing

dout_valid rises on the clock edge that ends a frame and falls on the next. The window of the word that it marks ends with the bit taken three clock edges earlier, so the filter adds three bit periods (1.17 us) to its own group delay of 94.5 bit periods. After reset is released, the first dout_valid comes on the 64th rising edge, and the first three words are partial sums, because their window reaches back before reset. din is ignored while reset is high and can be unknown then.

## Verification

The testbench (tb/decimator_tb.sv, run by `tb/decimator.sh`) drives a 40 mV, 1 kHz sine on the MIC input of the real-number model (mic_frontend_model) and feeds the model's bit to the decimator. The bit is copied on the falling clock edge, so the decimator never samples it in the time step where the model updates it. The testbench computes each expected word itself as a weighted sum over the last 190 bits, with the weights found by counting the ways that three offsets from 0 to 63 add up, and compares every word whose window lies after the last reset. It also checks that dout_valid comes every 64 cycles.

The run holds reset for 10 cycles at power-up and for 7 cycles after 1100 words, each time with din unknown, and counts every unknown bit of dout and dout_valid from the first reset edge on. It then forces 384 ones and 384 zeros to check both ends of the range, and ends on the model's stream again.

| Figure | Meaning | Limit |
|---|---|---|
| decimator.failures | words that differ from the expected sum, and gaps between dout_valid other than 64 cycles | at most 0 |
| decimator.outputs | words compared | at least 1000 |
| decimator.unknown_bits | unknown bits of dout and dout_valid after the first reset edge | at most 0 |

Run the testbench with `make decimator`, which lints the RTL in Verilator first, or with `tb/decimator.sh`. It compiles every model/*.sv but those ending in _tb.sv, and the model reads model/params_tt.txt. Set DECIMATOR_MODEL to other model sources and DECIMATOR_PARAMS to another parameter file.

## Flow

`flow/decimator_flow.sh` (or `make flow`) takes the decimator through the stock OpenROAD flow on sky130hd into build/flow, or into the run folder under signoff. The flow times and repairs two corners: slow (ss, 1.60 V, 100 C), just outside the low end of the supply range and the hot end of the temperature range, and fast (ff, 1.95 V, -40 C). The kit has no fast library above 1.95 V, so the fast corner lies 30 mV inside the supply range. The constraints (flow/decimator.sdc) set the 390.625 ns clock with 0.25 ns of uncertainty, derate cell and net delays by 5% early and late, and constrain din to arrive between 50% and 60% of the period after the rising edge, because the output driver changes DOUT 4 to 15 ns after the falling edge of CLK. The flow stops after its final report, before LVS, which fails as installed. `flow/flow_figures.py` then reads the router's DRC report, the last antenna check of the routing log and each corner's worst slack, and holds the counts and slacks against the flow's own metrics.

## Results

Every figure below comes from commit 0e5fa5d. The model is not on this branch, so the testbench was run with the model of commit c86ba67 (model/mic_frontend_model.sv of that commit, with its ideal-loop parameters tests/cases/model/params.txt) given through DECIMATOR_MODEL and DECIMATOR_PARAMS for the first command:

    signoff sim signoff/mic_frontend.toml decimator --corner tt -j 1 --out build/try/dec_model
    signoff sim signoff/mic_frontend.toml decimator decimator_flow --corner tt -j 1 --out build/try/dec

The second command, without the overrides, printed every figure of the flow and no figure of the testbench, because it found no model sources.

| Figure | Value | Limit |
|---|---|---|
| decimator.failures | 0 | at most 0 |
| decimator.outputs | 2211 | at least 1000 |
| decimator.unknown_bits | 0 | at most 0 |
| decimator_flow.violations (routing DRC and antenna) | 0 | at most 0 |
| decimator_flow.setup_slack_ns, slow and fast | 146.86, 153.22 | at least 0 |
| decimator_flow.hold_slack_ns, slow and fast | 0.8268, 0.0911 | at least 0 |

The testbench took 13 s with the model, and the flow 213 s on one core, with the machine partly loaded. The routed block has 1425 cells (146 flip-flops and 93 hold buffers) in 11609 um^2 on a die of 24466 um^2. The setup slack is set by the din input, constrained to arrive 234 ns into the 390.6 ns period, and the hold slack by a comb delay register (delay1) at the fast corner, where the flow added the 93 hold buffers after clock tree synthesis with a margin of 0.1 ns.

The planted fault (tests/faults/decimator_integrator3_narrow.patch) declares the third integrator 19 bits wide. It was caught by decimator_bench with 518 failures with the same model and parameters, by `signoff run` with `--only faults` on a configuration that holds only the decimator bench and this fault.

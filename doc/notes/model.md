# Real-number model

The model (model/mic_frontend_model.sv) runs the front end as difference equations, one step for each rising edge of CLK. It takes the MIC pin voltage as a real number and gives the bit on DOUT. Its loop is the one of model/loop.py, and every coefficient, level and noise size comes from block simulations at the corner, which the model bench runs before it runs the model.

```
module mic_frontend_model #(parameter string PARAMS = "model/params_tt.txt", parameter int SEED = 1)
    (input logic clk, input logic reset, input real mic, output logic dout);
```

| Port | Direction | Use |
|---|---|---|
| clk | in | 2.56 MHz, one loop step on each rising edge |
| reset | in | synchronous, high: clears the integrators and the preamp, and starts each noise generator from its settled spread |
| mic | in | MIC pin voltage in volts, read at each rising edge |
| dout | out | the bit, updated on the rising edge; 1 means the input was above the DAC level |

PARAMS names the parameter file and SEED seeds the noise generators ($dist_normal). The model stops with $fatal, and vvp exits with 1, if the file is missing or holds an unknown name, a name twice, a line without a value, or not every one of the 27 parameters below. It runs in Icarus (`iverilog -g2012`), and Verilator's lint (`verilator --lint-only --timing`) passes it without a warning. A run of 2^16 cycles takes 3 to 4 s in Icarus. Icarus cannot hand a string parameter down from a parameter of the instantiating module, so give PARAMS as a literal or a macro, as model/model_tb.sv does with MODEL_PARAMS.

## Equations

Each step n decides first, then moves the preamp and the two integrators, in the order of the circuit's cycle (decision early in PH1, transfer in PH2):

```
y[n]   = 1 if v2[n] >= Voff + (y[n-1] ? -h/2 : +h/2), else 0
d[n]   = (2 y[n] - 1) (Vdac + Gref s[n])
x[n]   = mic[n] + ew[n] + ef[n] + ej[n]
u[n]   = x + k2 x^2 + k3 x^3
p[n]   = p[n-1] + a (G u[n] + Gs s[n] - p[n-1]),     a = 1 - exp(-2 pi fp / fs)
v1[n+1] = l1 v1[n] + g1 (c1 (p[n] + e1[n] - d[n]) - cr v2[n])
v2[n+1] = l2 v2[n] + g2 (c2 (v1[n] + e2[n]) - cd2 d[n])
```

Here s[n] is the supply square wave (zero unless supply_vpp is set), p the preamp's differential output, v1 and v2 the integrators' differential outputs. Each integrator with OTA gain A, crossover fc of its loop in PH2 and input ratio alpha (c1 + cr for int1, c2 + cd2 for int2) has

```
l = (1 + 1/A) / (1 + (1 + alpha)/A)
g = (1 - exp(-2 pi fc t2)) / (1 + (1 + alpha)/A)
```

so the leak comes from the finite gain and the step loses the linear settling error of PH2. With A and fc far beyond need, the equations are exactly those of model/loop.py, and the unit tests check that the bits then agree with it bit for bit.

The noise sources, all referred to where they enter:

| Source | Generator |
|---|---|
| ew, preamp white noise at MIC | white, variance Sw fs / 2 |
| ef, preamp flicker noise at MIC | twelve one-pole sections from 1 Hz up, two a decade, each of variance K ln(sqrt(10)); a section is updated once every power-of-two samples that keeps 64 to 128 updates in its time constant, and held between, which keeps its spectrum and saves random draws |
| ej, junction share at MIC | one one-pole section at 1 Hz whose tail is Kj / f^2 in band |
| e1, e2, sampled noise at each integrator input | white, the variance of one sample |

## Parameters

Every parameter is written by model/extract.py, which the bench calls. Capacitors are read from the netlist that signoff hands the bench ($SIGNOFF_NETLIST): each plate pair's MIM devices, at the value of one device of that size that ngspice gives at the corner, plus any extracted capacitance straight across the plates. Each capacitor is the mean of its P and N sides.

| Name | Meaning | Source |
|---|---|---|
| sample_rate_hz | clock rate | 2.56 MHz |
| preamp_gain | differential output over MIC at 1 kHz | AC run of the preamp_noise set-up (capsule, MIC pad, int1_sc held in PH1) |
| preamp_pole_hz | -3 dB frequency of that gain | the same AC run |
| preamp_k2, preamp_k3 | second- and third-order terms on the MIC level, with sign | preamp_thd deck as it stands (50 mV peak at MIC, clocked load), sampled at each fall of PH1E; the fit of its post script gives the harmonics, and their phase against the fundamental gives the signs |
| preamp_white_v2_hz, preamp_flicker_v2 | Sw and K of the amplifier's input-referred density Sw + K / f | preamp_noise deck's own .noise run, fitted from 20 Hz to 20 kHz in relative error |
| preamp_junction_v2_hz | Kj of the junction share Kj / f^2 | the same deck's run with 1/g0 across each input, less the amplifier alone, fitted to the same integral |
| supply_gain | differential output over supply at 217 Hz, real part | the preamp AC run with the AC source on the supply pad |
| reference_gain | VREFP - VREFN over supply | the same run; the references are fixed across supply corners, so it reads zero |
| supply_vpp, supply_hz | the supply square wave | 0 (off) and 217 Hz; the bench sets 0.1 V for its supply run |
| cs1_ci1, cr_ci1, cs2_ci2, cd2_ci2 | capacitor ratios, cd2 being int2's DAC capacitor | $SIGNOFF_NETLIST |
| ota1_gain, ota2_gain | OTA DC gain | ota_gain deck; the loads are capacitive, so one run serves both OTAs |
| ota1_crossover_hz, ota2_crossover_hz | crossover of each differential loop in PH2 under its load | stability deck as it stands |
| transfer_s | settling time in PH2 | T/2 less two 3 ns gaps |
| int1_noise_v2, int2_noise_v2 | variance of one sample at the integrator's input | 2kT/Cs for the sampling in PH1 (2kT (Cs2 + Cd2)/Cs2^2 for int2), plus the .noise of the differential voltage across Ci in the stability deck's PH2 copy, 100 kHz to 1 GHz, divided by (Cs/Ci)^2 |
| comparator_offset_v, comparator_hysteresis_v | threshold and its shift against the last decision | comparator_small set-up with a staircase of 0.1 mV steps up from a low decision and down from a high one |
| dac_level_v | DAC level, differential | VREFP - VREFN at the operating point of the preamp run |
| noise_on | 1, or 0 for the noiseless runs | the bench |

The sampled noise of PH2 is an estimate, because ngspice has no periodic noise analysis. It treats the integrated density as white from sample to sample, which also spreads the OTA's flicker between 100 kHz and fs/2 over the whole Nyquist band. The OTA's flicker noise below 100 kHz, A1's kick residue on C1, slewing, the integrators' swing limits and the comparator's noise are not modelled.

## Model bench

The bench `model` in signoff/mic_frontend.toml is the command `python3 model/bench.py`. It lists the blocks it simulates (g1, a1, prefb, ota, int1_sc, int2_sc, comparator), runs their decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner that signoff gives, writes params.txt in its run folder, compiles the model once in Icarus, and runs it:

- thirteen levels from -40 to -1 dBFS of a 1132.8 Hz tone (bin 29 of 2^16), each after 4096 cycles of settling, for sndr_db, the peak SNDR in 20 kHz;
- five runs at the level of the peak SNDR, each with one source of the noise budget alone, for the shares in band at the modulator input (share_quantization_uv, share_preamp_uv, share_int1_uv, share_distortion_uv and share_rest_uv, see the note on the model's noise shares);
- the same model with noise_on 0 at -6, -4 and -3 dBFS, for sqnr_m6_db, sqnr_m4_db and sqnr_m3_db;
- MIC quiet with a 100 mVpp, 217 Hz square wave on the supply over 2^17 cycles, for psr_db.

It also prints int1_noise_uv, the first integrator's sampled noise in band as the model's parameter gives it (int1_noise_v2 times 2 x 20 kHz / fs), which is the .noise estimate of the parameter table.

A level in dBFS is the amplitude at the modulator input over dac_level_v, and the bench sets MIC to that amplitude over preamp_gain. The spectra (model/spectrum.py) take out the mean, apply a Hann window and count bins 1 to 512 as the band. The tone takes five bins. SNDR counts every other bin in band, and SQNR leaves out five bins around each of the second to fifth harmonics as well, so that it shows the quantization floor under the preamp's distortion. psr_db is the square wave's fundamental on the supply over the 217 Hz line in the stream, the latter in volts at the modulator input (stream amplitude times dac_level_v), so the preamp's gain is not divided out.

Every figure line is followed by a line that names its source: the model, on which blocks as schematic and which as extracted layout, or the block run and its view.

You can run the bench at one corner and keep its parameters in model/params_CORNER.txt with

    make model CORNER=tt

which calls `signoff sim signoff/mic_frontend.toml model --corner tt -j 1 --out build/signoff/model-tt`. The committed model/params_tt.txt is that file, for benches that use the model's default parameters.

## Agreement with the transistors

The converter bench (`python3 benches/converter.py`) runs the model beside its own transient and prints converter.model_err_db, the model's fundamental less the transistors'. While ngspice runs the 320-cycle whole-circuit deck, the bench makes the short block runs of the parameter table at the same corner: the MIM values, the preamp's AC run for its gain, pole and DAC level, the ota_gain and stability decks and the comparator's staircase. The preamp's AC run drops the MIC pad, as the converter deck does, and also gives the capsule's transfer onto MIC at the tone. The model's MIC amplitude is the converter's source amplitude times that transfer. The long block runs (the preamp's .noise, preamp_thd and the sampled noise of PH2) are left out, and their parameters are written as zero with noise_on 0, so the model runs noiseless and draws no random number. The noise and distortion terms move the fundamental by far less than the 0.3 dB window. The supply terms are zero too, because the converter has no supply ripple.

The model testbench starts the tone at step onset (`+onset=`, in clock steps, 0 by default), with MIC quiet before it. The bench sets onset so that the tone starts where the converter's source starts (14 us), counted from the first rise of CLK at the converter's clock delay to the preamp sample 3 ns before each fall of CLK. A bit that the model decides in one step is read one step later, as DOUT is read at the next rise of CLK. The stream then passes the converter's sinc3 and 256-point DFT over the same last 256 cycles (benches/converter_post.py).

Every transistor figure of the former deck and post script is printed under its old name. The block runs write their decks and logs into the run folder, and the model's parameters go to params.txt there. The block runs take under a minute, beside a transient of 22 to 30 minutes. The results are in the note on model agreement.

## Results

The runs below carry int2's DAC capacitor of 1.1 Cs2 (see the note on the second integrator's DAC capacitor). They ran one corner each at commit 0ca2e76 with `signoff sim signoff/mic_frontend.toml model --corner CORNER -j 1`. The model/params_tt.txt of that commit comes from `make model CORNER=tt` at commit cd7a8dd, which printed the same tt figures and differs only in the order of the printed shares. In every run int1_sc, the OTA and the comparator were extracted layout, and g1, a1, prefb and int2_sc schematics. The figures with the DAC on Cs2, of commit d47cd95, are in the second column of each cell.

| Figure | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|
| sndr_db (model) | 64.65 at -8 dBFS (64.85 at -10) | 54.40 at -20 dBFS (54.80 at -20) | 61.95 at -10 dBFS (62.26 at -12) | 61.21 at -12 dBFS (61.51 at -12) | at least 70, missed |
| sqnr_m6_db (model, noiseless) | 73.62 (73.31) | 73.82 (73.06) | 73.48 (72.68) | 72.79 (73.45) | at least 73, missed at ff_cold |
| sqnr_m4_db (model, noiseless) | 76.43 (74.13) | 74.83 (74.20) | 74.57 (73.51) | 74.37 (74.40) | at least 73, met |
| sqnr_m3_db (model, noiseless) | 75.11 (73.94) | 76.02 (75.02) | 75.75 (73.26) | 75.62 (74.44) | at least 73, met |
| psr_db (model) | 10.36 | 14.25 | 12.70 | 7.40 | stretch, at least 60, missed |

The noiseless rows are single tones, which scatter by about 1 dB about the loop's mean. At -6 dBFS the larger DAC gains only 0.25 dB on the mean of three tones (72.63 against 72.88 dB in model/loop.py), so sqnr_m6_db stays on the loop's own edge and moved from a miss at ss_cold to a miss at ff_cold. The shares of the noise budget at the peak level are in the note on the model's noise shares.

The parameters behind them, as the bench prints them:

| Parameter | tt | ss_hot | ss_cold | ff_cold | View |
|---|---|---|---|---|---|
| preamp gain, dB | 14.95 | 14.79 | 15.73 | 15.02 | schematic |
| preamp THD at 100 mVpp, dBc | -62.68 | -42.73 | -55.90 | -55.68 | schematic |
| preamp noise, uVrms at MIC (fit) | 5.05 (5.09) | 7.86 (7.90) | 4.24 (4.28) | 4.49 (4.52) | schematic |
| Cs1, Ci1, fF | 1047, 2085 | 1181, 2352 | 1181, 2352 | 923, 1836 | extracted layout |
| Cr, fF | 5.82 | 7.05 | 7.05 | 4.79 | extracted layout |
| Cs2, Cd2, Ci2, fF | 249, 274, 995 | 282, 310, 1128 | 282, 310, 1128 | 218, 240, 870 | schematic |
| OTA1, OTA2 crossover in PH2, MHz | 13.2, 25.1 | 12.0, 21.1 | 15.5, 26.0 | 16.1, 32.1 | extracted layout |
| int1 sampled noise, uV per sample | 223 | 220 | 179 | 213 | estimate |
| int2 sampled noise, uV per sample | 610 | 618 | 490 | 573 | estimate |
| comparator offset, hysteresis, uV | -50, 0 | -50, 0 | -50, 0 | -50, 0 | extracted layout |

The comparator figures are within one 100 uV step of the staircase: both thresholds lie between -0.1 mV and 0. The bench took 286 s at tt, 272 s at ss_hot, 247 s at ss_cold and 300 s at ff_cold by its own count, 160 to 225 s of them in the block runs and most of those in the preamp_thd deck, two runs at a time on a machine that was busy with other simulations. The five runs of the shares add about half a minute. The bench's `minutes` is 12.

The SNDR rows miss at every corner, because of the preamp's distortion (see the note on the model's SNDR). The supply rejection is far from its stretch goal, because the preamp passes the supply into its output at about -0.3 V/V (see the note on the model's supply rejection).

The planted fault tests/faults/int1_cs1_one_unit.patch (Cs1 drawn with one unit a side) moves every model figure but the supply rejection. `signoff run signoff/mic_frontend.toml --only faults -j 2` at commit 0108553 ran the model bench on the faulted copy at the four corners:

| Figure under the fault | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Cs1, fF | 265.8 | 299.1 | 299.1 | 234.7 |
| sndr_db | 59.88 | 49.43 | 57.09 | 56.31 |
| sqnr_m6_db | 59.73 | 60.67 | 59.31 | 59.96 |
| sqnr_m4_db | 64.18 | 64.58 | 64.43 | 64.83 |
| sqnr_m3_db | 65.05 | 65.78 | 66.01 | 65.75 |

The same command then started the run of the whole specification without the fault, against which signoff judges a catch, and that run was stopped after 33 minutes, because it runs every bench at every corner, the 30-minute converter included. So signoff printed no verdict on the fault. The fault is aimed at model_sndr, which fails without it at every corner, so it cannot count as caught, and signoff/pending lists it as a miss. The rows model_sqnr_m4 and model_sqnr_m3 pass at every corner without the fault and fail at every corner with it, so a second entry of the same patch aimed at one of them would be caught, at the cost of four more model runs in CI.

With int2's DAC capacitor (commit 0ca2e76), a copy of the tree with the patch applied, drawn again by `make netlists layout`, ran the model bench at tt with `signoff sim signoff/mic_frontend.toml model --corner tt -j 1`. It read Cs1 265.8 fF, sndr_db 59.58, sqnr_m6_db 58.74, sqnr_m4_db 64.67 and sqnr_m3_db 64.60, against 76.43 and 75.11 dB for the last two without the fault, so the entry aimed at model_sqnr_m4 still fails with the fault. The other corners were not run under the fault.

## The -6 dBFS row on a single tone

The clean-clone CI run of commit de4b53e, which adds the start-up follower on G1's NBIAS, read sqnr_m6_db at 73.49 dB at tt, 73.17 at ss_hot, 73.05 at ss_cold and 73.31 at ff_cold (sqnr_m4_db 75.82, 75.14, 74.29 and 74.64; sqnr_m3_db 75.38, 75.28, 75.43 and 73.90), where the CI runs of 289e128 and 2040ccd read 72.87 dB at ss_cold. The model's parameters at ss_cold differ between those runs only in the preamp's terms, by a few parts in ten thousand (k2 -0.115060 against -0.115024, k3 0.083762 against 0.083870, pole 247,619.4 against 247,619.6 Hz), and by 10 Hz in OTA2's crossover of 20.7 MHz; the two earlier runs, which differ only in that crossover, read the same 72.8738 dB. The sign-off requires a pending row under which nothing fails to be removed, so model_sqnr_m6 has left the pending list and now fails CI when missed. Its margin at ss_cold is 0.05 dB, and it rests on where a single tone falls in the loop's scatter of about 1 dB: the mean of three tones at -6 dBFS in model/loop.py is 72.6 to 72.9 dB (section Results). A change that moves the preamp's or the loop's parameters can put it back under 73 dB; a loop with margin at -6 dBFS is the lasting answer, and it has not been designed.

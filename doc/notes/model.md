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

PARAMS names the parameter file and SEED seeds the noise generators ($dist_normal). The model stops with $fatal if the file is missing, holds an unknown name, a line without a value, or not exactly the 26 parameters below. It runs in Icarus (`iverilog -g2012`) and passes Verilator's lint. A run of 2^16 cycles takes about 3 s in Icarus.

## Equations

Each step n decides first, then moves the preamp and the two integrators, in the order of the circuit's cycle (decision early in PH1, transfer in PH2):

```
y[n]   = 1 if v2[n] >= Voff + (y[n-1] ? -h/2 : +h/2), else 0
d[n]   = (2 y[n] - 1) (Vdac + Gref s[n])
x[n]   = mic[n] + ew[n] + ef[n] + ej[n]
u[n]   = x + k2 x^2 + k3 x^3
p[n]   = p[n-1] + a (G u[n] + Gs s[n] - p[n-1]),     a = 1 - exp(-2 pi fp / fs)
v1[n+1] = l1 v1[n] + g1 (c1 (p[n] + e1[n] - d[n]) - cr v2[n])
v2[n+1] = l2 v2[n] + g2 c2 (v1[n] + e2[n] - d[n])
```

Here s[n] is the supply square wave (zero unless supply_vpp is set), p the preamp's differential output, v1 and v2 the integrators' differential outputs. Each integrator with OTA gain A, crossover fc of its loop in PH2 and input ratio alpha (c1 + cr for int1, c2 for int2) has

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
| cs1_ci1, cr_ci1, cs2_ci2 | capacitor ratios | $SIGNOFF_NETLIST |
| ota1_gain, ota2_gain | OTA DC gain | ota_gain deck; the loads are capacitive, so one run serves both OTAs |
| ota1_crossover_hz, ota2_crossover_hz | crossover of each differential loop in PH2 under its load | stability deck as it stands |
| transfer_s | settling time in PH2 | T/2 less two 3 ns gaps |
| int1_noise_v2, int2_noise_v2 | variance of one sample at the integrator's input | 2kT/Cs for the sampling in PH1, plus the .noise of the differential voltage across Ci in the stability deck's PH2 copy, 100 kHz to 1 GHz, divided by (Cs/Ci)^2 |
| comparator_offset_v, comparator_hysteresis_v | threshold and its shift against the last decision | comparator_small set-up with a staircase of 0.1 mV steps up from a low decision and down from a high one |
| dac_level_v | DAC level, differential | VREFP - VREFN at the operating point of the preamp run |
| noise_on | 1, or 0 for the noiseless runs | the bench |

The sampled noise of PH2 is an estimate, because ngspice has no periodic noise analysis. It treats the integrated density as white from sample to sample, which also spreads the OTA's flicker between 100 kHz and fs/2 over the whole Nyquist band. The OTA's flicker noise below 100 kHz, A1's kick residue on C1, slewing, the integrators' swing limits and the comparator's noise are not modelled.

## Model bench

The bench `model` in signoff/mic_frontend.toml is the command `python3 model/bench.py`. It lists the blocks it simulates (g1, a1, prefb, ota, int1_sc, int2_sc, comparator), runs their decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner that signoff gives, writes params.txt in its run folder, compiles the model once in Icarus, and runs it:

- thirteen levels from -40 to -1 dBFS of a 1132.8 Hz tone (bin 29 of 2^16), each after 4096 cycles of settling, for sndr_db, the peak SNDR in 20 kHz;
- the same model with noise_on 0 at -6, -4 and -3 dBFS, for sqnr_m6_db, sqnr_m4_db and sqnr_m3_db;
- MIC quiet with a 100 mVpp, 217 Hz square wave on the supply over 2^17 cycles, for psr_db.

A level in dBFS is the amplitude at the modulator input over dac_level_v, and the bench sets MIC to that amplitude over preamp_gain. The spectra (model/spectrum.py) take out the mean, apply a Hann window and count bins 1 to 512 as the band. The tone takes five bins. SNDR counts every other bin in band, and SQNR leaves out five bins around each of the second to fifth harmonics as well, so that it shows the quantization floor under the preamp's distortion. psr_db is the square wave's fundamental on the supply over the 217 Hz line in the stream, both in volts at the modulator input (stream amplitude times dac_level_v), so it is not divided by the preamp's gain.

Every figure line is followed by a line that names its source: the model, on which blocks as schematic and which as extracted layout, or the block run and its view.

You can run the bench at one corner and keep its parameters in model/params_CORNER.txt with

    make model CORNER=tt

which calls `signoff sim signoff/mic_frontend.toml model --corner tt -j 1 --out build/signoff/model-tt`. The committed model/params_tt.txt is that file, for benches that use the model's default parameters.

## Results

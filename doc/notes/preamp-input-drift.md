# Preamp input drift

preamp_thd writes the input difference vin = MIC - REF beside the sampled output, and its post script prints drift_v_per_s, the slope of vin over the analysed window. vin is sampled at the same PH1E edges as the output and fitted by least squares with an offset, a linear term and the first 31 harmonics of 1 kHz, exactly as the output is fitted for thd_dbc. The tone must be in the fit: a plain straight-line fit of a 50 mV tone over the one cycle analysed reads about -95 V/s.

## Results

preamp_thd at commit eeca401 (G1 with a pd2nw stack and one substrate diode on each input, all at `rs_int=0`, A1 with its tail cascode), through a scratch copy of the bench with a 15-minute time-out:

| Corner | thd_dbc | HD2, dBc | HD3, dBc | HD2 of vin, dBc | drift_v_per_s | tran_points | wall minutes |
|---|---|---|---|---|---|---|---|
| tt | -62.68 | -65.3 | -66.1 | -66.5 | +0.0034 | 324670 | 2.30 |
| ss_hot | -42.73 | -43.0 | -54.7 | -56.0 | +0.0359 | 334140 | 2.40 |
| ss_cold | -55.91 | -56.1 | -70.5 | -60.6 | +0.0017 | 287550 | 2.07 |
| ff_cold | -55.68 | -55.7 | -75.4 | -61.4 | -0.0006 | 349450 | 2.55 |

At commit fb432d5, with stacks of two diodes in both directions, the same bench read -62.62, -42.74, -55.91 and -55.65 dBc, with drifts of +0.0025, +0.0380, +0.0056 and +0.0193 V/s.

The harmonics were taken from the same fit of the written samples. The drift is now more than two orders of magnitude below the 10 to 180 V/s of the single clamps with the kit's `rs_int`. It does not follow the junction conductance alone (ff_cold drifts faster than tt), and its source has not been traced.

## Convergence

Copies of the bench with a tighter reltol (the bench itself uses ngspice's default of 1e-3) were run at tt and ss_hot at commit fb432d5:

| Corner | reltol | thd_dbc | drift_v_per_s | tran_points | wall minutes |
|---|---|---|---|---|---|
| tt | 1e-3 | -62.62 | +0.0025 | 324890 | 2.35 |
| tt | 5e-4 | -62.82 | -0.0361 | 491520 | 3.57 |
| tt | 2.5e-4 | -62.84 | -0.0071 | 703560 | 6.02 |
| ss_hot | 1e-3 | -42.74 | +0.0380 | 333960 | 2.35 |
| ss_hot | 5e-4 | -42.73 | -0.0507 | 497000 | 3.69 |

At commit eeca401 the same check read -62.82 dBc and -0.0331 V/s at tt (491250 points, 3.75 minutes) and -55.63 dBc and -0.0149 V/s at ff_cold (527110 points, 4.08 minutes) at reltol 5e-4. thd_dbc is converged: halving reltol moves it by 0.2 dB at most. The drift is not. It scatters by about 0.05 V/s from run to run with no trend, which over the 1 ms window is 50 uV, or about 0.3 fC on the input node's 6 pF. So the drift figures in the table above say only that the circuit's drift is below about 0.05 V/s, and that the kit-model pumping is gone.

## What thd_dbc cannot see

The linear term in the fit takes up any linear drift completely, so thd_dbc is blind to the drift's size. That is what keeps the figure honest when the input settles slowly, but it also means that a large drift, like the one the kit's `rs_int` made, leaves thd_dbc untouched. Left in the data, a ramp of D volts per second over a window of whole cycles of f0 is a sawtooth whose component at the h-th harmonic is D / (pi h f0), for any number of cycles. Against a fundamental of amplitude A, harmonics 2 to 5 would then read

THD = 20 log10(0.681 D / (pi f0 A))

With A = 50 mV at the input this is -74 dBc at D = 46 mV/s and -94 dBc at D = 4.6 mV/s. A fit of a synthetic 50 mV tone with these ramps, without the linear term, reads -74.00 and -94.01 dBc, over one cycle and over four.

A drift that settles exponentially with time constant tau also curves within the window, and the linear term leaves the curvature in. Its harmonics are D / (2 tau pi^2 h^2 f0^2), which for 38 mV/s and tau = 0.2 s (6 pF on 31 pS, ss_hot) is about -146 dBc at the second harmonic, so the fit is sound for the drift the circuit now shows.

## Proposed row

The drift is held at the level that would by itself read as -74 dBc, so that no drift large enough to reach the THD limit can pass unseen behind the fitted figure. With a signed figure, a row with both bounds keeps the sign in the report.

| Row | Figure | Min | Max | Unit | Corners |
|---|---|---|---|---|---|
| preamp_input_drift | preamp_thd.drift_v_per_s | -0.046 | 0.046 | V/s | all four |

All four corners read inside it at reltol 1e-3, ss_hot with the least margin, but the figure is not converged at this level, so the row cannot be judged yet. The bench needs a drift resolution near 5 mV/s, a tenth of the window, before the row can be met. A looser row of +/-1 V/s would be resolved at the present tolerances and would still catch the kit-model pumping, which was 10 V/s or more, but it would let a drift of -47 dBc hide behind the fitted figure.

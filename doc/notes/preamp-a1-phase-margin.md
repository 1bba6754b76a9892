# A1 phase margin with fast transistors and the sampling load

## What failed

A1's differential loop, opened at its inputs with a series voltage and a shunt current injection combined (T = (Tv Ti - 1)/(Tv + Ti + 2)), read 49.59 degrees at ff_cold and 43.40 degrees with fast transistors at 85 C and 1.98 V, with Cs1 on the preamp's outputs (PH1). The row is 55 degrees and the plan's target 60. With Cs1 off the outputs (PH2) the same loop read 62.37 and 55.38 degrees. The stability bench had read 67.96 degrees at ff_cold, because it took the loop gain from the series voltage alone.

| Transistors, supply, temperature | PH1 | PH2 |
|---|---|---|
| ff, 1.62 V, -40 C | 53.74 | 61.90 |
| ff, 1.98 V, -40 C (ff_cold) | 49.59 | 62.37 |
| ff, 1.62 V, 85 C | 45.57 | 55.03 |
| ff, 1.98 V, 85 C | 43.40 | 55.38 |
| tt, 1.62 V, 85 C | 55.54 | 65.97 |
| tt, 1.98 V, 85 C | 52.30 | 66.27 |
| tt, 1.8 V, 27 C (tt) | 55.68 | 68.73 |
| the other six crossings with ss and tt | 59.74 or more | 73.83 or more |

The figures are `signoff sim signoff/mic_frontend.toml stability --corner tt,ss_hot,ff_cold --at temp=-40,85 --at vdd=1.62,1.98` on commit e400434, with the schematic A1 and G1 and the extracted int1_sc.

## Cause

A voltage injection alone reads the loop gain only where the impedance that drives the break is far below the one it drives. At A1's inputs the break is driven by C1 in series with A1's own output impedance and drives A1's input pair (80/4 um lvt, about 1.4 pF of gate a side). Near the crossover the first is not far below the second, so the voltage alone read the margin 16 to 18 degrees high (71.65 against 55.68 degrees at tt, 67.96 against 49.59 at ff_cold). A copy of the bench opened at the far end of the feedback network (between A1's outputs and R1, C1) reads the same margin as the bench now does to 1e-4 degree at tt, 1.98 V, 85 C and at ff_cold.

The circuit itself had its output pole below its crossover with fast transistors. At ff, 1.98 V, 85 C (low R and C) the operating point gives gm1 = 143 uS for each input device and gm5 = 212 uS for each output device. With a feedback factor beta = C1 / (C1 + C_sum) of about 0.92, where C_sum (about 2.4 pF, an estimate) is the summing node's own capacitance of A1's gates, G1's output and wiring, and with Cc = 1.72 pF at that corner, the unity-gain frequency is beta gm1 / (2 pi Cc) = 12 MHz. The output sees Cs1 (2 pF) and C1 in series with the summing node (about 2.2 pF), so the second pole is about gm5 / (2 pi 4.5 pF) = 7.5 MHz. Rz (5.36 kohm there) was only 0.64 kohm above 1/gm5 (4.72 kohm), which puts the zero at 145 MHz, where it gives no lead. Hot devices lower gm5 while the low-R corner lowers Rz, so the corner that needed the zero most had none.

## Design

The plan's line is 60 degrees for every loop with the row at 55, and A1 keeps its current (the supply current reads 540.6 uA at tt against 550). The second pole must then sit well above the crossover at ff, 85 C, with the zero kept in the left half plane but not so far below the second pole that the loop gain stays near 1 past the crossover at -40 C, where gm1 is highest.

- Cc from 1.94 to 3.90 pF at tt (31 to 44 um square): at ff, 85 C, beta gm1 / (2 pi Cc) falls from 12 to 6.1 MHz (3.45 pF at that corner).
- M5 and M6 from 16 to 24 um at L = 0.5 um and the same 25 uA: gm5 at ff, 1.98 V, 85 C rises from 212 to 241 uS, so the second pole moves to about gm5 / (2 pi 4.5 pF) = 8.5 MHz, 1.4 times the unity-gain frequency. M3 keeps 147 mV over its Vdsat there (190 mV before).
- Rz from 6.04 to 5.34 kohm at tt (L = 25 to 22 um): 4.74 kohm at ff, 85 C against 1/gm5 = 4.15 kohm keeps the zero in the left half plane (near 80 MHz), and at ss, -40 C the loop gain above the zero stays low enough for a gain margin of 9.8 dB.

With the magnitude already bending at the second pole, the crossover at ff, 85 C lands at 5 MHz, where the second pole takes 30 degrees and the zero gives back 4, for about 64 degrees.

Each trial below ran the stability bench at the twelve crossings of tt, ss and ff transistors with -40 and 85 C and 1.62 and 1.98 V. The gain margin is the loop gain where the phase passes -180 degrees, least over the crossings and both phases. The settling figure is the preamp_settle deck (benches/design.toml) at ss_hot: the worst of twelve samples of the preamp's differential output at the fall of PH1E against its settled value, with int1 clocked behind it on a fixed DAC pattern.

| Trial | Least differential margin, PH1 / PH2 | Least gain margin | Settling at ss_hot |
|---|---|---|---|
| as landed (Cc 31 um, Rz 25 um, M5 16 um) | 43.4 / 55.0 | 9.5 dB | 1316 uV |
| Rz 40 um | 57.3 / 71.5 | 3.7 dB | |
| Rz 50 um | 65.3 / 25.1 (ss, -40 C: the loop gain stays near 1 past the zero) | 1.4 dB | |
| Cc 38 um, Rz 35 um | 65.1 / 78.9 | 5.2 dB | |
| Cc 44 um, Rz 25 um | 61.8 / 73.2 | 9.7 dB | 2841 uV |
| Cc 50 um, Rz 25 um | 67.8 / 77.9 | 9.7 dB | |
| M5 64 um, Rz 25 um | 55.2 / 67.7 | 5.8 dB | |
| M5 24 um, Cc 44 um, Rz 22 um (built) | 63.5 / 74.3 | 9.8 dB | 2248 uV |
| M5 32 um, Cc 44 um, Rz 19 um | 62.7 / 73.1 | 10.9 dB | 1666 uV |
| M5 48 um, Cc 43 um, Rz 18 um | 64.0 / 74.1 | 10.5 dB | 1169 uV |
| M5 64 um, Cc 42 um, Rz 17 um | 63.6 / 73.6 | 10.8 dB | 696 uV |

A larger zero resistor alone trades the margin at ff, 85 C for the gain margin at ss, -40 C, because a poly resistor cannot follow 1/gm5 over temperature and process. The built design takes most of its margin from Cc and gm5, and the zero only helps.

A wider output device settles faster after each sampling kick, but the isolation bench at ss_hot could not run the two wider designs: with 48 um the toggling run stopped at the first fall of PH1E (time step too small at the source of A1's tail reference MNT), and with 32 um the bench read a numerical floor of 9.3 uV against its 3 uV. This was not traced. With 24 um it reads 1.64 uV with a floor of 0.027 uV, and with 16 um as landed 1.77 uV. The 24 um design leaves 2.2 mV at the sampling edge at ss_hot against 1.3 mV before, and 0.29 mV at tt against 0.64 mV. A1 slews at each sampling kick in both designs: its differential input reaches +0.14 and -0.12 V at ss_hot (+0.15 and -0.13 V before), far past the input pair's linear range at 7 uA a side, so the error is not only a linear term of the loop.

## Results

stability at the four corners and at the crossings, both phases:

| Corner | Differential, PH1 / PH2 | Common mode, PH1 / PH2 |
|---|---|---|
| tt | 74.67 / 85.95 | 90.17 / 91.97 |
| ss_hot | 80.41 / 90.45 | 92.13 / 93.45 |
| ss_cold | 91.46 / 99.67 | 91.13 / 92.94 |
| ff_cold | 70.82 / 82.34 | 84.08 / 86.26 |
| ff, 1.62 V, 85 C | 64.12 / 74.34 | 88.56 / 90.33 |
| ff, 1.98 V, 85 C | 63.48 / 74.57 | 88.26 / 90.09 |
| tt, 1.98 V, 85 C | 71.78 / 83.23 | 90.73 / 92.36 |
| ff, 1.62 V, -40 C | 72.04 / 82.02 | 84.82 / 86.92 |
| ss_rc_low | 69.94 / 78.38 | 85.58 / 87.38 |
| ff_rc_high | 84.42 / 98.57 | 92.67 / 94.67 |

The least gain margin is 9.8 dB (ss, 1.98 V, -40 C, PH2). The crossover over the crossings falls from 6.4 to 14.2 MHz to 3.8 to 7.5 MHz.

The other benches that carry the preamp, run with `signoff sim` at their corners on this design, against the CI run of 4e1b521:

| Figure | tt | ss_hot | ss_cold | ff_cold | CI of 4e1b521 |
|---|---|---|---|---|---|
| preamp_noise.vn_uvrms | 3.503 | 4.984 | | | 3.503, 4.984 |
| preamp_ac.gain_db | 15.03 | 14.97 | 15.50 | 15.10 | 15.03, 14.97, 15.50, 15.10 |
| preamp_offset, 3 sigma, mV | -13.37, 11.12 | -14.83, 12.07 | -14.99, 12.59 | -11.91, 10.13 | the same within 0.01 mV |
| preamp_thd.thd_dbc | -62.88 | -49.08 | -50.73 | -54.30 | -62.67, -49.06, -50.74, -54.22 |
| startup.cm_err_mv | 11.83 | 9.04 | 38.60 | 12.45 | 11.56, 8.87, 37.01, 12.76 |
| startup.preamp_dm_mv | -7.06 | 3.10 | -4.60 | -8.86 | -7.10, 2.08, -5.23, -8.51 |
| isolation.charge_diff_uv | 3.21 | 1.64 | 1.15 | 5.86 | 2.97, 1.77, 1.10, 5.98 |
| isolation.floor_uv | 0.003 | 0.027 | 0.033 | 0.002 | 0.004, 0.012, 0.031, 0.017 |

The whole circuit in the CI run of commit d9c39e1, which carries this A1, against the CI run of 4e1b521:

| Figure | tt | ss_hot | ss_cold | ff_cold | CI of 4e1b521 |
|---|---|---|---|---|---|
| converter.err_db | -0.0187 | -0.0180 | -0.0127 | -0.0145 | -0.0129, -0.0134, -0.0102, -0.0181 |
| converter.model_err_db | 0.0149 | 0.0028 | -0.0175 | 0.0149 | 0.0191, 0.0506, 0.0030, 0.0139 |
| converter.int1_vin | 0.4993 | 0.4992 | 0.4992 | 0.4995 | 0.4997, 0.4991, 0.4993, 0.4993 |
| converter.wrong_decisions | 0 | 0 | 0 | 0 | 0 at every corner |
| converter.idd_ua | 541.5 | | | | 540.6 |

With fast transistors at 85 C the preamp's gain reads 13.66 dB at 1.62 V and 13.63 dB at 1.98 V, as before the change; that miss is G1's.

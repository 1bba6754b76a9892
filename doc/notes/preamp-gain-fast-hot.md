# Preamp gain with fast transistors at 85 C

## What failed

The preamp's gain at 1 kHz reads 13.66 dB with fast transistors at 85 C and 1.62 V, and 13.63 dB at 1.98 V, against the specification's 14 to 16 dB (row preamp_gain_fast_hot, `signoff sim signoff/mic_frontend.toml preamp_ac` on commit 52b84f4). The sign-off corners pair fast transistors with -40 C only, where the gain reads 15.10 dB. The supply does not set the miss: G1's Gm reads 291 uS at ff, 1.98 V, 85 C against 365 uS at ff_cold (g1_linearity), and Gm Rs falls from 0.638 to 0.540, which is the whole of the 1.47 dB between the two.

## Cause

G1's window below its input pair is narrowest with fast transistors at 85 C. The pair's gates sit at 0 V, so its sources sit at its own |Vgs|, and at ff, 1.98 V, 85 C that is 0.443 V. The folding sinks' degeneration takes 0.153 V of it, and the pair and the sinks share the 0.290 V between. Operating points of G1 in the preamp (a design deck of device parameters, outside the benches):

| Figure | ff, 1.98 V, -40 C | ff, 1.98 V, 85 C |
|---|---|---|
| pair source, folding node, sink source | 0.625, 0.362, 0.143 V | 0.443, 0.290, 0.153 V |
| pair Vds - Vdsat | 180 mV | 38 mV |
| pair gm, gmbs, gds | 1780, 384, 24 uS | 1352, 286, 127 uS |
| sink Vds - Vdsat | 155 mV | 40 mV |
| sink gm, gds | 2898, 15 uS | 2138, 85 uS |
| cascode gm + gmbs | 854 uS | 623 uS |

Two things cost gain at 85 C. The pair's loop gain in its degeneration, T = (gm + gmbs) Rs, falls from 3.8 to 3.0, so Gm Rs = T / (1 + T) x gm / (gm + gmbs) falls from 0.650 to 0.621. Then the pair and the sinks, each a few tens of millivolts inside saturation, take a share of the signal current at the folding node from the cascode. Their output conductances, raised by their own degeneration (1 + T for the pair, 1 + (gm + gmbs) RD for the sink), come to about 31 and 20 uS against the cascode's 623 uS, so about 0.92 of the signal current reaches the output, against 0.99 at -40 C. Together these give 0.573 for Gm Rs against the 0.540 that g1_linearity reads.

The window is the pair's |Vt| with its wells on VCM, less the sinks' degeneration and the two saturation voltages. Widening the pair lowers its Vdsat and its source together, so it gains no window, and the degeneration drop is what the noise row at ss_hot needs (4.98 uV against 5).

## Attempts

Each attempt changed G1 in a copy of the tree at commit 52b84f4 and ran preamp_ac, preamp_noise, g1_headroom, g1_linearity and preamp_thd at their corners and preamp_gain_fast_hot.

| G1 | Gain, ff 85 C, 1.62 / 1.98 V | g1_headroom at ss_hot | preamp_thd, tt / ss_hot / ss_cold / ff_cold |
|---|---|---|---|
| as built | 13.66 / 13.63 dB | 55.5 mV | -62.88 / -49.08 / -50.73 / -54.30 dBc |
| 1: folding node lower, divider 0.433 of the tail (RK 393 um, RF 300 um) | 13.70 / 13.71 dB | 33.4 mV | -62.88 / -50.55 / -50.59 / -53.60 dBc |
| 2: pair 1800 um / 2 um | 13.68 / 13.65 dB | 46.0 mV | -62.17 / -48.49 / -49.72 / -53.03 dBc |
| 3: regulated cascodes, an ideal amplifier of gain 20 from FX - FP to each cascode gate | 14.22 / 14.18 dB | 56.7 mV | -58.66 / -60.61 / -50.28 / -52.63 dBc |

Attempt 1 gives the pair more of the window. It gains 0.04 to 0.08 dB, and the sinks leave the g1_headroom row at ss_hot. Attempt 2 gains no window, as the equations say, and breaks g1_headroom and preamp_thd at every corner. Its noise falls to 4.71 uV at ss_hot.

Attempt 3 holds each folding node at FX, so neither the pair's nor the sinks' conductance takes signal current, and it reaches the row at both supplies. The ideal amplifier is a bound, not a circuit: a transistor amplifier of that gain can only do less, and it draws current from the 9.4 uA left under the supply row at tt. It is left out because it worsens a listed miss. G1's own HD2 at tt falls from -63.3 to -104.8 dBc (g1_linearity), and preamp_thd at tt rises from -62.88 to -58.66 dBc. G1's HD2 had been cancelling part of the HD2 that the pair's gate capacitance makes on the capsule divider. At ss_hot preamp_thd improves to -60.61 dBc.

The miss stays on the pending list (preamp_gain_fast_hot) with the figures of the design as built. Gain boosting at the folding nodes is the change that reaches it, once the input divider's own HD2 is taken down so that G1's HD2 no longer has to cancel it.

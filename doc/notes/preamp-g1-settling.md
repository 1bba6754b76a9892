# G1 bias settling at power-up

## What failed

The first startup runs released INIT 5 us after the supply ramp, and the first converter runs released it 0.5 us after the ramp. In both, both G1 inputs were pulled down to the clamp, about -0.58 V, right after the release, and the run slowed to a crawl (startup at tt did not finish in 4 minutes). In the converter, a tone already running at the release left its instantaneous value on MIC as an offset of -40 mV, which put -0.22 V on the modulator input and cost 1.1 dB of conversion at tt.

## Cause

G1's bias takes about 7 us after the ramp to settle. The common source node of the input pair falls from 1.78 V to its final 0.82 V over that time, and the pair's gate capacitance couples this fall into both inputs. The 0.42/4 um INIT switches hold the inputs only to within about 140 mV of VSS while this goes on (startup at tt with INIT held throughout: MIC at -0.14 V at 11 us, back to 0 V at 13 us). Released early, the inputs follow the source node down to the clamp diodes. Once G1 has settled, the inputs keep whatever they hold at the release, because the zero-biased diodes need seconds to remove it.

## Fix

INIT is released 10 us after the ramp in the startup bench and 12 us after it in the converter, and the converter's tone starts at the release, as a silent capsule at power-up would. With this, startup reads a preamp output offset of -0.6 mV at tt 10 us after the release, and converter at tt reads an error of 0.02 dB. A faster start-up of G1's bias and stronger INIT switches would shorten the wait. They are not built yet.

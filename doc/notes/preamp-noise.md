# Preamp noise

## What failed

The first cut of G1 (pair 45 uA a side, Gm about 140 uS, sinks of 64 um2) gave 17.4 uVrms at MIC in preamp_noise at tt, against 5 uVrms. After the changes below it gives 4.7 uVrms at tt and 6.3 uVrms at ss_hot, so the row is met at tt and missed at ss_hot.

## Cause

Flicker noise of the current sources that carry the signal current. The folding sinks, the PMOS loads and the cascodes add their noise current straight to the output current, and it is referred back to the input through Gm, so a source of noise current i reads as i / Gm at MIC. With Gm near 150 uS the sinks' flicker read about as large as the input pair's. Two of the devices also sat in triode (the sinks at tt, the PMOS loads at ss_hot), which let the cascodes' own noise through.

## Fix

- Larger Gm: the pair runs at 70 uA a side with Rs = 3 kohm (Gm about 190 uS).
- Large-area sinks (408 um / 12 um) with 2.35 kohm degeneration, large-area loads (64 um / 8 um) and pair (336 um / 4 um), and large bias mirrors.
- Cascode bias moved so that the sinks and loads stay saturated.

At ss_hot the remaining amplifier noise is 5.5 uVrms and the junction share is 3.1 uVrms. The sinks' flicker and the thermal noise of Rd still dominate. Closing the row needs either more Gm at the same sink current or a chopped input pair, and clamp stacks that the simulator can run.

## Noise with the diode stacks

preamp_noise estimates the junction share by placing 1/g0 across each input, with g0 read from a replica of one input's clamp. The replica was still one diode per direction, without `rs_int=0`, after G1's clamps had become anti-parallel stacks of two minimum diodes, so it read twice the conductance of the real clamp. The replica is now two stacks of two with `rs_int=0`, as in G1, and g0 is the series conductance of each stack, summed over both directions.

| Run | Corner | g0 per input, pS | vn_uvrms | vn_amp_uvrms | vn_junction_uvrms |
|---|---|---|---|---|---|
| single-diode replica | tt | 2.06 | 4.83 | 4.64 | 1.32 |
| stack replica | tt | 1.03 | 4.73 | 4.64 | 0.94 |
| single-diode replica | ss_hot | 61.5 | 9.28 | 5.53 | 7.45 |
| stack replica | ss_hot | 30.8 | 7.64 | 5.53 | 5.27 |
| pd2nw stack and one pw2nd, as now | tt | 1.55 | 4.78 | 4.64 | 1.15 |
| pd2nw stack and one pw2nd, as now | ss_hot | 41.4 | 8.24 | 5.53 | 6.11 |

The last two rows are the clamp that G1 now has, with its own replica (see the note on start-up with the diode stacks for why the lower stack was replaced). The row is met at tt and missed at ss_hot by 3.2 uVrms. At tt g0 is still the simulator's gmin (1 pS on each junction), so the tt share reads high. At ss_hot the junction share alone is above the 5 uVrms row. That share is the 1/f^2 spectrum of sqrt(4kT g0) on the input node's capacitance, integrated from 20 Hz: with 30.8 pS on the 6 pF at MIC it is about 4.5 uVrms from MIC alone, and REF adds to it. Meeting the row at ss_hot needs both less junction conductance (longer stacks, which the simulator converges with at `rs_int=0`) and less amplifier noise, which is 5.5 uVrms by itself.

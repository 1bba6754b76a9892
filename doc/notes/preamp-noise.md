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

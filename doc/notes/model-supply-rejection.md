# Model supply rejection

## What failed

The model bench reads psr_db = 10.36 dB at tt against the stretch row's 60 dB. A 100 mVpp, 217 Hz square wave on the supply gives a 217 Hz line of -26.3 dBFS in the stream, about 19 mV at the modulator input for the square wave's 63.7 mV fundamental.

## Cause

The preamp turns supply into differential output at -0.304 V/V, flat from 10 Hz to beyond the band (AC run of the preamp_noise set-up with the AC source on the supply pad). The same run puts 0.188 V/V on MIC and 0.239 V/V on G1's reference input, so 51 mV/V appears between G1's inputs and is amplified like the signal. Both inputs are high-impedance nodes held only by the zero-biased diodes. The supply most likely reaches them through the large input pair's gate capacitance, whose source and well follow VDD, and the two inputs divide it against different loads: MIC carries the capsule (2.5 pF series, 2.5 pF shunt) and the 2 pF pad, while the reference input carries a 5 pF MIM. The path was not traced further.

The references contribute nothing, because the bench's reference buffer outputs are fixed across supply corners, as the architecture has them. The same AC run reads 4e-16 V/V from the supply to VREFP - VREFN.

## Fix

Not made here, because it changes G1. Two directions:

- Load G1's reference input like MIC (capsule and pad, about 7 pF), which cancels the mismatch to first order for the nominal capsule but not across capsules.
- Bias the pair's tail and wells from a node that does not follow VDD, so that the input devices do not carry the supply onto the inputs at all.

Either change has to be checked against the preamp noise and distortion rows, which the input capacitance also sets.

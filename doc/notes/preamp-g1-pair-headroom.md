# G1 input pair headroom

## What failed

The first operating point of G1 (preamp_offset, tt) had the pfet_01v8 input pair, n-well at VDD, with its gate at 0 V. Its threshold with the body effect came out at 1.16 V at tt and 1.28 V at ss_cold (a single device with the source at 1.0 V and the well at 1.62 V). With 0.15 V of overdrive, the degeneration drop and a saturated tail, the source stack needs more than 1.62 V at ss_cold, so the tail and the pair cannot both be saturated there.

## Cause

The gate sits at the MIC DC level of 0 V, so the whole PMOS threshold, raised by the well at VDD, lands in the source stack. The drain window, which the well at VDD was meant to open, is wide with this device and was never the limit.

## Fix

The pair is pfet_01v8_lvt with its n-well at VDD. Its threshold is 0.62 V at tt, 0.84 V at ss_cold and 0.65 V at ff_cold under the same bias. With the gate at -50 mV the pair keeps its drain window at every corner, and the tail keeps its saturation at ss_cold. The operating point with MIC forced to -50 mV shows every G1 transistor at least 50 mV above Vdsat at all four corners, except the folding sinks at ff_cold, which sit at 50 mV.

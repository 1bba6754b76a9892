# Preamp distortion

## What failed

preamp_thd printed -23.7 dBc at tt, -11.7 dBc at ss_hot, -23.2 dBc at ss_cold and -33.9 dBc at ff_cold, against -74 dBc. At tt the sampled differential output carried, besides the 1 kHz sine of 0.28 V peak, a ramp of 59 V/s over the 1 ms window, and a ramp spreads into every low bin of the DFT.

## Cause

The ramp is at G1's inputs. MIC minus REF drifts by about 10 V/s, which is a net current near 80 pA into the 8 pF of each input. Copies of the tt run with the clamps changed show where it comes from:

| Clamp on each input | Input drift, V/s | thd_dbc |
|---|---|---|
| pd2nw (anode at the input) and pw2nd (anode at VSS), as drawn | 9.8 | -27.1 |
| two pd2nw, anti-parallel | 8.3 | -28.5 |
| two pw2nd, anti-parallel | 5.5 | -31.0 |
| pw2nd with its anode at VSS only | 0.01 | -62.4 |
| none | 0.01 | -62.5 |

Every diode whose anode sits at the input drives the drift. A zero-bias junction of minimum size should not rectify 80 pA from a 47 mV swing, because its DC conductance at 27 C is below the 1 pS of gmin, so the current is taken to be an artefact of the kit's diode models in the transient. This has not been proven.

The first bench also charged the two sampling capacitors from VREFP and VREFN in PH2, a fixed DAC pattern that pushes a constant charge into one side every cycle. The bench now resets both top plates to VCM in PH2.

Without the clamp diodes the same run gives -62.5 dBc at tt, with the second and third harmonics at -65 dBc and -66 dBc, and with the load held in PH1 instead of clocked it gives -64.0 dBc. At ff_cold the run without the clamp diodes gives -55.6 dBc, with the second harmonic at -55.7 dBc. The clocked load is therefore not the main cause. The difference MIC minus REF, sampled the same way, already carries the second harmonic at -66.7 dBc. The input pair (336 um / 4 um a side, sized for flicker noise) has a gate capacitance of a few picofarads that depends on the signal, and it forms a nonlinear divider with the capsule's 2.5 pF series capacitance on MIC and with the 5 pF reference capacitor on REF. Most of the remaining distortion is made at the input nodes, before G1.

## Fix

None yet. A clamp that the simulator integrates cleanly is needed first (one pw2nd per input, anode at VSS, is the only form found so far, and it clamps only one polarity). The input pair must then be made smaller, which trades against its flicker noise (a chopped pair would remove that conflict).

## With the diode stacks at rs_int=0

With `rs_int=0` on every clamp diode the pumping is gone, and preamp_thd at commit fb432d5 reads -62.62 dBc at tt, -42.74 dBc at ss_hot, -55.91 dBc at ss_cold and -55.65 dBc at ff_cold (the figures, harmonics and run costs are in the input drift note). HD2 dominates at every corner. At tt it is made mostly at the input nodes, as described above. At ss_hot it comes from G1's input pair at the edge of its drain window, which the DC sweep of G1 alone shows (HD2 -46.7 dBc). The three G1 trial notes record what more headroom, larger source resistors and a shorter pair do to this.

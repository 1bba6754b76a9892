# Isolation bench does not finish at its tolerances

## What failed

`benches/isolation.sp` at tt, with reltol 1e-6, vntol 1e-9 and abstol 1e-15, did not finish its first of three runs within the 8 minute ceiling. Six clock cycles a run were asked for.

Earlier forms of the deck failed sooner:
- Started from an operating point, gmin stepping, source stepping and the transient operating point all failed after about 80 s.
- Started from a supply ramp with the clock running from 5 ns, the time step collapsed at the first clock edge and then in a pd2nw input diode of G1.
- With the clock pad driven directly by an ideal source, the undamped 2 nH and 2 pF ring near 2.5 GHz held the time step at picoseconds.

## Cause

The deck holds the preamp, int1 with its OTA, the comparator, clkgen, two output drivers, the decap and four pads. At reltol 1e-6 every standard-cell edge is resolved to about a microvolt, and the run proceeds at well under 100 ns of simulated time a minute. The same deck at reltol 1e-4 runs at about 500 ns a minute, so three runs of six cycles take about 15 minutes.

## Fix so far

The deck now starts from a 50 ns supply ramp with INIT held high, starts the clock at 205 ns, and drives the clock pad from a 50 ohm board driver. The tolerances named by the design are kept, so the bench fails on its time ceiling instead of printing a figure that it cannot resolve. Closing it needs a lighter core in this bench (for example fewer standard-cell stages, or the detached driver copy without its delay chain) or a higher ceiling. Neither has been tried yet.

## Slow corner does not start

A local run of the ss_cold deck that signoff wrote, with reltol relaxed to 1e-4, aborts before its first time point. ngspice reports a fatal BSIM4 parameter check (Dsub and Pclm negative) for the pfet_01v8_hvt model bin 46 in the last dlygate4sd3_1 of an outdrv instance, followed by "no such parameter on this device". The same cells at ss_cold in `benches/clkgen_check.sp` pass the check and simulate. Removing the preamp or the detached driver copy does not change this. The cause is not yet known.

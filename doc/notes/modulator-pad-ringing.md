# Modulator transient too slow

## What failed

The first modulator_check run at tt had not finished 200 cycles after 10 minutes. A short run showed about 7000 time points per clock cycle.

## Cause

The deck put the supply and the clock on their 2 nH pads with nothing to damp them. The bond wire and the 2 pF pad ring near 2.5 GHz, and ngspice follows the ring with picosecond steps for the whole run.

## Fix

The deck places the decap cell on the die supply and drives the clock pad through 50 ohm, as a board driver would. That brings the run to about 700 points a cycle. The run is 100 cycles, with the first 20 left out of the bit density and the peaks.

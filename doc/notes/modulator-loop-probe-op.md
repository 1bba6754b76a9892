# Loop-gain deck lost its operating point

## What failed

The first stability_ota run at tt stopped at the operating point: gmin and source stepping failed and the AC runs were aborted. The same deck converged in plain ngspice but not in the HSPICE compatibility mode that signoff selects.

## Cause

In a frozen phase the summing nodes and the CMFB gates of both OTAs have no DC path. The deck gave them one through 1e12 H inductors, one of them fed by the controlled source that copies the CMFB's steady state. In the compatibility mode that combination made the DC matrix singular.

## Fix

The inductors are 1 Gohm resistors. A gate draws no DC current, so the resistor sets the same DC, and its admittance is less than a tenth of the node's capacitance above 2 kHz, far below every crossover. The CMFB copy reads the sense inputs on the far side of the common-mode probe, so that its path is part of the measured loop rather than a second loop around the probe.

# A1 common-mode loop

## What failed

stability at every corner reads A1's common-mode loop gain at its sense resistors as about -300 (50 dB, phase -180 degrees) at 1 Hz. The phase then rises towards -90 degrees and the magnitude falls through 1 near 2 MHz. A loop gain of negative sign at DC has no phase margin in the usual sense, so the stability script prints no a1_cm_pm_deg and the row a1_cm_pm stays unmet. The deck's own ngspice measure, which took 180 degrees plus the phase at the crossing, had read 80 to 85 degrees and hid this.

## Cause

Not yet found. The preamp holds its output common mode in every transient run, so some other path (G1's own common-mode loop acting through R1 on A1's inputs) makes the whole circuit stable, and the triode loop measured alone has a right-half-plane pole. The polarity of A1's triode common-mode feedback must be checked against its first-stage loads.

## Fix

Open. The row a1_cm_pm stays in the pending list until A1's own common-mode loop is of the right sign and has 55 degrees of margin.

# A1 output common mode

## What failed

The first A1 (preamp_offset, tt) held its outputs at 1.026 V, 126 mV above VCM.

## Cause

The triode CMFB balances two branches: branch S, whose triode pair senses OUTP and OUTN and sets the first-stage loads, and branch R, whose triode pair sits at VCM and sets the tail. The outputs settle where the load currents equal half the tail current. The mirrors that carry the two branch currents to the loads and the tail were short (L of 1 um and 2 um) and ran at different drain voltages, so their ratios were off by about 25 %. The triode sense moves the branch current by only about 2.5 % per 10 mV, so a 25 % ratio error costs about 100 mV.

## Fix

The mirrors are longer (PMOS L = 2 um, tail and its diode L = 4 um). The output common mode now sits 38 to 44 mV above VCM at every corner, with a mismatch sigma of about 13 mV. A reference branch that copies the tail's drain voltage would remove most of the remaining error.

# OTA input pair headroom

## What failed

The first operating point of the integrator OTA (the OTA alone, held at its output common mode, ss_cold) had a pfet_01v8 input pair with W = 30 um and L = 1 um. With the gates at VCMI = 0.45 V its source-gate voltage came out at 1.06 V at tt and 1.14 V at ss_cold, so the tail source was left with 27 mV of Vds at 1.62 V and carried 8.5 uA instead of 20 uA.

## Cause

The pair sits at the low input common mode of 0.45 V, so the whole PMOS threshold lands between VCMI and VDD. The standard-threshold device leaves the tail no room at the low supply.

## Fix

The pair is pfet_01v8_lvt (W = 30 um, L = 0.5 um, six fingers) with its n-well tied to the common source. The tail now keeps 0.53 V of Vds at ss_cold (Vdsat 0.08 V) and carries its full current.

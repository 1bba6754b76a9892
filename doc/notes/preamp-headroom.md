# Preamp headroom

## What failed

An operating point at tt (preamp_offset deck, `show m`) had the G1 folding sinks 35 mV below Vdsat and the PMOS loads 112 mV below it, and at ss_hot the PMOS cascodes, the PCAS pull-down and the CMFB pair of G1 were out of saturation as well. With MIC forced to -50 mV, A1's input pair lost saturation at ss_cold.

## Cause

The cascode bias voltages came from single weak diodes sized for tt, and the regular-threshold PMOS devices (loads, CMFB diodes, A1's output stage) took most of the 1.62 V supply at the slow corners.

## Fix

- The G1 loads, their CMFB diodes and the PMOS cascodes are lvt devices, and PCAS comes from a stronger diode (4 um / 1 um).
- The G1 CMFB pair is lvt, so that its tail keeps its saturation.
- The sinks are wider for a lower Vdsat.
- A1's output devices are lvt, which lifts the first-stage outputs and gives the input pair its drain room.

With MIC at -50 mV the smallest margin of Vds over Vdsat, over every transistor that is not a switch or a triode sense device, is 78 mV at tt (a G1 sink), 52 mV at ss_hot (the G1 input pair), 91 mV at ss_cold (a G1 sink) and 50 mV at ff_cold (a G1 sink). The sink at ff_cold and the pair at ss_hot pull against each other through NCAS, so there is no room left to move it.

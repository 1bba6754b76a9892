# OTA PMOS cascode bias at ss_hot

## What failed

With the PMOS cascode bias set by a 0.5/2 um diode, the OTA held at 0.35 V a side (output at 1.25 V) left the PMOS cascode with 10 mV less Vds than its Vdsat at ss_hot. The same bias gave 0.34 V across the top sources at tt, far more than they need.

## Cause

The bias diode runs in strong inversion while the cascode and the top source run in weak inversion, so the diode's extra drop grows at high temperature and low mobility. At 1.62 V the PMOS stack has only 0.37 V between VDD and the highest output, and the top sources took too much of it.

## Fix

The diode (MPC) is widened to 2/2 um, so the top sources sit at 0.15 to 0.22 V. The stability_ota deck now prints the least Vds - Vdsat over the OTA's core transistors at the centre and at 0.35 V a side (ota_headroom_mv): 104 mV at tt, 59 mV at ss_hot, 72 mV at ss_cold and 90 mV at ff_cold.

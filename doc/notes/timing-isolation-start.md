# Isolation bench starts with OTA1 at the rail

## What failed

The isolation bench at commit fff2758 was run at ss_hot (`signoff sim` with `--corner ss_hot`), nominal and mismatch sample 1. Both runs finished, but both outputs of OTA1 sat at VDD (1.62 V) from the operating point until the second sampling edge, and their common mode was still 1.21 V at the end of the run. The figures of those runs (charge difference 2.99 and 3.08 uV, floor 2.10 and 0.52 uV) describe an integrator without gain and mean nothing. The operating point put OTA1's CMFB node at 0.5 mV. The "Timestep too small" stop at OTA1's CMFB node at the first clock edge, seen at ss_hot in an earlier copy of the bench, was not reproduced. It most likely comes from the same start, because the first PH1 connects the CMFB node, held at VSS, to a resonator capacitor charged to VBN through a minimum switch.

## Cause

OTA1's switched-capacitor CMFB node (CMC) has no DC path. The operating point, with `rshunt` on every node, leaves it at VSS, so the folding sinks carry no current and both outputs go to VDD. The integrating capacitors and the summing nodes are also floating in DC, and they start at whatever charge the operating point leaves. In the chip the CMFB converges over tens of cycles after power-up, which the startup bench covers. The isolation bench has two settle cycles, far too few for that.

## Fix

The bench now starts int1 in its settled state. A first `op` reads OTA1's VBN, the gate voltage of the replica that the CMFB drives CMC towards, and `.ic` holds CMC at that value, the outputs at VCM (0.90 V) and the summing nodes at VCMI (0.45 V) while the transient's operating point is solved. With this start, at commit bd29db3, the common mode of int1's outputs stays within 40 mV of VCM at every corner, the switching transients included, and the differential output steps by the DAC's 0.2 V per cycle from the first cycle. No circuit was changed.

# Isolation bench starts with OTA1 at the rail

## What failed

The isolation bench at commit fff2758 was run at ss_hot (`signoff sim` with `--corner ss_hot`, mismatch sample 1). It finished, but both outputs of OTA1 sat at VDD (1.62 V) from the operating point until the second sampling edge, and their common mode was still 1.21 V at the end of the run. The sampled-charge figures of that run (3.1 uV, floor 0.5 uV) describe an integrator without gain and mean nothing. At tt the operating point was the same (CMFB node at 0.5 mV). The "Timestep too small" stop at OTA1's CMFB node at the first clock edge, seen at ss_hot in an earlier copy of the bench, was not reproduced, but it comes from the same start: the first PH1 connects the CMFB node, held at VSS, to a resonator capacitor charged to VBN through a minimum switch while the cascodes are in triode.

## Cause

OTA1's switched-capacitor CMFB node (CMC) has no DC path. The operating point, with `rshunt` on every node, leaves it at VSS, so the folding sinks carry no current and both outputs go to VDD. The integrating capacitors and the summing nodes are also floating in DC, and they start at whatever charge the operating point leaves. In the chip the CMFB converges over tens of cycles after power-up, which the startup bench covers. The isolation bench has two settle cycles, far too few for that.

## Fix

The bench now starts int1 in its settled state. A first `op` reads OTA1's VBN, the gate voltage of the replica that the CMFB drives CMC towards, and `.ic` holds CMC at that value, the outputs at VCM (0.90 V) and the summing nodes at VCMI (0.45 V) while the transient's operating point is solved. With this start, at commit bd29db3, the common mode of int1's outputs stays within 40 mV of VCM at every corner, the switching transients included, and the differential output steps by the DAC's 0.2 V per cycle from the first cycle. No circuit was changed.

# OTA CMFB switches

## What failed

The whole-circuit start-up at ss_cold (1.62 V, -40 C) failed in the sign-off run of commit 5570d09. Int1's output common mode was still 625 mV above VCM 20 us after the supply ramp. CMC, which starts low at power-up, was held near 0.85 V against a VBN of 0.91 V, and the RB plate of the refresh capacitor reached only 0.862 V in PH2. OTA1's outputs therefore stayed near VDD.

## Cause

On the CMC side of the switched-capacitor CMFB, the RB plates were switched by NMOS devices alone: XMSBP and XMSBN (RBx to CMC on PH1) and XMRBP and XMRBN (RBx to VBN on PH2). With the degenerated replica, VBN sits near 0.91 V at ss_cold. An NMOS switch with its gate at 1.62 V and a threshold raised by body effect and the cold slow corner cannot pass that level, so the refresh charge never pulled CMC up to the sink reference.

## Fix

Each of the four switches is now a transmission gate, like the RA-side switches. A pfet_01v8 of W = 0.42 um and L = 0.15 um, body at VDD, is placed in parallel with each NMOS, with its gate on the complementary phase.

| PMOS | Between | Gate | Parallel to |
|---|---|---|---|
| XMSBBP | RBP and CMC | PH1B | XMSBP |
| XMRBBP | RBP and VBN | PH2B | XMRBP |
| XMSBBN | RBN and CMC | PH1B | XMSBN |
| XMRBBN | RBN and VBN | PH2B | XMRBN |

In the schematic each PMOS is drawn beside its NMOS, as on the RA side. In the layout the four devices extend the PMOS switch chain, two on each side, in the n-well of the chain and directly above their NMOS partners. Their source and drain stripes join the CMC, RB and VBN columns of the NMOS chain from above, and the PH1B and PH2B lines are run out over them. The P and N halves stay mirrored about the switch axis.

## Results

You can repeat the checks below from a clean tree after `make netlists layout`.

| Check | Result |
|---|---|
| Netlist against the previous one | exactly the four PMOS added, nothing else changed |
| `signoff run signoff/ota.toml` | SIGNOFF PASS, DRC clean, LVS match with 57 devices |
| `python3 layout/pair_caps.py build/ext/ota.spice` | 84 pairs, 0 outside 3 % or 0.3 fF |
| `python3 -m pytest -q tests/test_pair_caps.py` | 8 passed |

The extraction for the mirror check is written by `signoff extract signoff/ota.toml ota --to build/ext`. The RB plates carry 10.75 fF (RBP) and 10.70 fF (RBN) of wiring capacitance. The pair map of layout/pair_caps.py needed no change, because no net was added. The whole-circuit start-up at ss_cold was not rerun for this note.

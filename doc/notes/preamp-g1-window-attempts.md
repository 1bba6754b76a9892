# G1 rework: attempts

Three designs were worked out from the equations of the window note and simulated before the one in the schematic was kept. Each started from the first cut at commit 65fe359 with the same pair (pfet_01v8_lvt, 1200 um / 2 um at 100 uA a side), stacks of five or six diodes each way and degenerated bias mirrors. They differ in where the pair's wells sit and how the folding node is set. The trial netlists were copies of G1 and were not committed. The figures name their bench and corner.

## Attempt 1: wells on a node above the tail

The wells sat on TW, the tail transistor's drain, 0.15 V above the tail node through 750 ohm, so that about 0.3 V of body effect widened the drain window. The folding node followed the tail through a fixed resistor drop. REF carried 30 pF.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| g1_headroom.min_margin_mv | 93 | 55 | 104 | 133 | g1_headroom |
| vn_amp_uvrms, REF 30 pF | 10.2 | | | | preamp_noise |
| vn_amp_uvrms, REF 7 pF | 5.2 | | | | preamp_noise |
| gain_db, REF 7 pF | 15.01 | 15.25 | 16.00 | 14.80 | preamp_ac |

ngspice's noise contributions put 83% of the output noise at tt in the tail's reference branch (MB0, MB1, MPB and their resistors). The tail's current noise moves TW, and the gate-to-well capacitance couples that motion into MIC (about 7 pF) and REF (30 pF) in different proportions. Matching REF to MIC (7 pF) cancelled most of it, but REF then followed MIC by 21% through the same capacitance, which spread the gain to +1.0 dB at ss_cold, and it gave up the 30 pF that holds REF's junction share under 1 uV.

## Attempt 2: wells tied to the sources

With each well on its own source the gate-to-well capacitance is bootstrapped and the wells carry no tail noise: vn_amp_uvrms 4.2 at tt with REF at 7 pF (preamp_noise). Without body effect the window at ss_hot is 80 mV narrower. At MIC 50 mV below rest, g1_headroom read 39 mV on the pair and -29 mV on the sink at ss_hot, and no split of that window gives both 50 mV. G1 HD3 read -42 dBc at tt (g1_linearity), the pair being pressed against its drain window.

## Attempt 3: wells on VCM, folding node from a divider of the tail node (kept)

VCM is held by the references, fixed across supply corners and quiet, and sits 0.3 V above the sources at the hot corners. The folding node is 0.45 of the tail node, which needs no resistor match (a resistor drop below the tail moved with the resistor corner, and no single drop kept pair and sink inside saturation at both ss_hot and ff_cold). The cascodes run at 24 uA. This is the schematic at commits 42e6c6e, 8e774d8 and c03afd4; its figures are in the window note. Three more changes came from its own runs: four resistor units for Rs and RD (preamp_offset sigma 11.3 to 3.0 mV at tt), a 20 uA sink replica (startup at ss_cold read preamp_dm_mv -802 with 5 uA, because the sinks' 300 pF of gate had not charged when INIT fell), and a 4 um INIT switch on REF, which settles its 30 pF before INIT falls.

## What limits the distortion

preamp_thd at commit c03afd4, with the harmonics fitted to the sampled output and to the input difference that the bench writes:

| Corner | thd_dbc | Output HD2 / HD3, dBc | MIC - REF HD2 / HD3, dBc |
|---|---|---|---|
| tt | -62.62 | -90.3 / -62.7 | -61.5 / -77.8 |
| ss_hot | -49.07 | -49.6 / -58.5 | -76.5 / -72.7 |
| ss_cold | -50.75 | -50.7 / -85.5 | -55.1 / -91.0 |
| ff_cold | -54.24 | -54.5 / -67.2 | -57.1 / -84.2 |

The first cut read -62.68, -42.73, -55.91 and -55.68 dBc.

Three mechanisms set these, each traced with g1_linearity or with the input difference that preamp_thd writes:

- At ss_hot, G1's pair and sink each keep about 55 mV at the peaks, and G1 alone reads HD2 -50.2 dBc. With the folding nodes held by ideal sources in a copy of G1, HD2 reads -58 dBc with the fold at 0.35 V and -65 dBc at 0.33 V, so the window itself, not the fold's swing, is short by about 50 mV at ss_hot.
- At tt, the folding node's swing sets HD3: -55 dBc with 12 uA in the cascodes, -66 dBc with 24 uA, -72 to -75 dBc with the fold held ideally. Larger Rs (T from 4 to 5.2) moved HD3 by under 2 dB, so the pair's own transfer is not the limit.
- At the cold corners, MIC - REF already carries HD2 near -56 dBc. The pair runs in weak inversion there (gm/Id about 19), and its gate-to-well capacitance, with the wells fixed on VCM, is a nonlinear part of the capsule's divider. Wells that follow the gate (tied to the sources) would bootstrap it, at the window cost of attempt 2.

Two directions were not built: a regulated cascode on the folding nodes (the fold at 0.35 V leaves no room for an NMOS booster, and a PMOS one adds two branches a side), and a higher DC level for both inputs (the clamp's reference above VSS), which gives the sinks the missing window but leaves the inputs' operating point to ngspice's rshunt and gmin at 27 C and below.

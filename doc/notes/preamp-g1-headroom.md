# G1 headroom bench

g1_headroom is an operating-point bench of the preamp with its capsule, package pads, references and the stand-in for the first integrator's input held in PH1, as in the other preamp benches. A first operating point finds the rest level of MIC. MIC is then tied through 1 ohm to a source 50 mV below that level, the negative peak of the 100 mVpp tone, and a second operating point is taken. The bench prints min_margin_mv, the least |Vds| - |Vdsat| over G1's transistors, and names the device in its log. The two INIT switches are left out because they are off in normal operation.

## Results

Commits fb432d5 and eeca401 read the same, MIC at rest 0 V and held at -50 mV:

| Corner | min_margin_mv | Device |
|---|---|---|
| tt | 77.55 | XMN2, folding sink |
| ss_hot | 51.48 | XMP1, input pair |
| ss_cold | 90.70 | XMN2, folding sink |
| ff_cold | 49.82 | XMN2, folding sink |

These agree with the hand copy of preamp_offset described in the preamp headroom note. The sink at ff_cold and the pair at ss_hot are set against each other by NCAS, which fixes the folding nodes.

## Proposed row

The plan asks every transistor to keep Vds at least 50 mV above Vdsat at the extremes of its swing, and the specification gives no figure of its own. The row follows the plan.

| Row | Figure | Min | Unit | Corners |
|---|---|---|---|---|
| g1_headroom | g1_headroom.min_margin_mv | 50 | mV | all four |

ff_cold misses it by 0.2 mV. The THD runs show that 51 mV at ss_hot is not enough in practice: the DC sweep of G1 alone (g1_linearity) reads HD2 at -46.7 dBc at ss_hot against -78.0 dBc at tt, because the input pair is near the edge of saturation at the negative peak.

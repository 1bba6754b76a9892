# Supply ring with the decap

## What was open

The decap (xschem/decap.sch) puts 24 NMOS capacitors of 20 by 20 um, about 79 pF, behind four 98.3 ohm res_high_po damping resistors in parallel, 24.6 ohm in all, between VDD and VSS. The plan asks that the ring of the 2 nH pads decay by 60 dB within 50 ns, and that had been estimated from the decap and the pads alone, not checked with the rest of the circuit's capacitance on the rails.

## Check

benches/decap_ring.sp places the whole circuit on its pads as the converter bench does, with the clock held low, and kicks the die rails with 10 mA for 1 ns (about the charge of the first nanosecond of a DOUT edge). It prints the peak of the rail's deviation and the time after the kick at which the deviation last exceeds a thousandth of that peak. `signoff sim benches/design.toml decap_ring --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, with the core from its extracted layout:

| Corner | Peak, mV | 60 dB down after, ns |
|---|---|---|
| tt | 135.0 | 7.5 |
| ss_hot | 149.4 | 6.8 |
| ss_cold | 147.2 | 10.8 |
| ff_cold | 130.0 | 5.7 |

The ring is down by 60 dB in 11 ns or less at every corner, well inside the plan's 50 ns. The peak is large because the 79 pF sits behind 24.6 ohm, so the first nanosecond of a kick is carried mostly by the circuit's own capacitance on the rails (10 mA for 1 ns into 24.6 ohm alone would be 246 mV). The waveform itself was not written out, so whether the decay rings or is monotonic was not read. The isolation bench's rows judge what that does to the sampled charge.

## Fix

None needed. The deck stays as a design aid in benches/design.toml.

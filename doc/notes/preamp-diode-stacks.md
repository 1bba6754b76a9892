# Input clamp diodes in ngspice

## What failed

G1 first had, on each input, two anti-parallel stacks of four minimum diodes. preamp_offset at tt stopped with a singular matrix at the middle nodes of the stacks and fell back on a transient operating point, which then failed with "timestep too small". Stacks of pd2nw only converged in DC but failed in every transient (preamp_thd, tt), with or without gear integration, looser reltol, a higher gmin or `rshunt`.

## Cause

At zero bias the kit's diode models carry almost no current in ngspice. At 27 C the small-signal conductance of a minimum diode is below gmin (the printed g0 at tt and at both cold corners is the 1 pS gmin of each diode), so the middle node of a stack is held only by gmin and a junction capacitance of a few hundred attofarads. A single diode straight between the input and VSS runs without trouble.

## Fix

Each input has one anti-parallel pair of minimum diodes: diode_pw2nd_05v5 with its anode (the substrate) at VSS, and diode_pd2nw_05v5 with its anode at the input and its n-well at VSS. Every deck sets `.option rshunt=1e13` so that the operating point of the high-impedance input nodes is defined. This adds 0.1 pS on each node, well under the clamp's conductance.

The price is junction noise. At 85 C the pair conducts 61.5 pS per input, and preamp_noise at ss_hot prints a junction share of 3.1 uVrms. Stacks of two would halve the conductance and bring the share to about 2.2 uVrms, but they cannot be simulated with these models. The junction share at tt and at the cold corners is the gmin estimate and reads high.

# Converter stops during G1's start-up with the diode stacks

## What failed

The converter deck at tt, run on the commit that gives G1 stacks of two diodes per direction, stops at 8.6 us with "Timestep too small" at node xdut.xpreamp.xg1.mwp, the middle of an input stack. The same deck with the old comparator stops at the same time and node. It stops there at reltol 1e-3 as well, and with `rshunt=1e12` it stops at 8.61 us on VSS. The runs were 120-cycle copies of the converter deck.

## Cause

While INIT holds both inputs, G1's tail settles from 1.8 V to about 1.0 V over the first 9 us, and the gate capacitance of the 336/4 um input pair drags MIC with it (+0.5 V at 2 us, -0.2 V at 8.6 us). The INIT switch (0.42/4 um) cannot hold the input against it. Near -0.2 V both diodes of each pw2nd stack are forward biased by about 0.1 V, and the middle node, held only by two junctions of a few hundred attofarads, is where Newton stops converging.

## Workaround in these runs

The converter figures in the comparator and converter notes were taken with G1's previous clamp, one anti-parallel pair of minimum diodes per input with `rs_int=0` on each, in place of the stacks. Nothing else in G1 differs between the two versions. The stacks are not changed here, because the fix belongs to G1's start-up (a stronger INIT switch or a faster bias), which the g1_startup item in the pending list already records.

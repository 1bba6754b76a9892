# INIT settling of REF at ss_hot

## What failed

The sign-off run of commit 5570d09 read startup_preamp_offset at 30.26 mV at ss_hot, against 30 mV (tt 1.45, ss_cold 7.21, ff_cold -7.81 mV). A copy of the start-up deck at ss_hot, on the schematics, with MIC and REF written out showed G1's power-up pulling both inputs below VSS (MIC -349 mV and REF -146 mV at 9 us). The INIT switches then pulled them back with time constants of about 1.4 us on MIC and 2.3 us on REF, so at INIT's release (15 us) MIC sat at -4.8 mV and REF at -11.4 mV. The diodes hold that difference for far longer than the run, and the preamp's gain turns it into the output offset.

## Cause

REF's INIT switch (nfet_01v8, 0.42 um by 4 um) settles the 30 pF on REF more slowly than MIC's switch settles MIC. MIC's switch is 8 um long, because its off channel and drain junction set the junction share on MIC.

## What was tried

| REF switch | MIC switch | Run | Result at ss_hot |
|---|---|---|---|
| 4 um | 8 um | startup, OTA with transmission gates on its CMC side (commit 8f5c68a with REF at 4 um) | cm_err 9.37 mV, preamp_dm 23.68 mV, met |
| 3 um | 8 um | startup, schematics | preamp_dm -5.46 mV |
| 3 um | 8 um | startup, extracted core (CI run of 8f5c68a, and once by `signoff sim`) | ngspice did not get past the start of the run within its time-out, twice |
| 3 um | 8 um | preamp_noise | 4.991 uV |
| 2 um | 4 um | preamp_noise | 5.087 uV, over the 5 uV row |

The offset at ss_hot fell from 30.26 mV to 23.68 mV with the OTA's common-mode switches mended (note on the OTA's CMC-side switches), with REF's switch unchanged at 4 um, so that size is kept. A 3 um switch would balance the two inputs better, but the whole circuit on the extracted core did not start at ss_hot with it in ngspice, and the cause of that stall was not traced.

## With the T-network

With Cr built as a T-network of Ci1's unit (commit ad6d17b), `signoff sim signoff/mic_frontend.toml startup --corner ss_hot` on a clone of that commit read preamp_dm 35.67 mV and cm_err 8.84 mV (17,755 points), over the row's 30 mV, where the CI run of 4775419 read 23.46 mV. The clean-clone CI run of ad6d17b read -1.36 mV at tt, 7.21 mV at ss_cold and -7.85 mV at ff_cold, and its ss_hot run reached its time-out. The T-network loads each summing node of OTA1 with 0.25 pF in PH2 where the 2.08 um Cr put 10 fF, and the offset at ss_hot has followed the modulator's start before (30.26 to 23.68 mV with the OTA's common-mode switches), so that load in the first cycles after the release is the first place to look. The same command on a clone of commit a4c6179, the circuit before the T-network, read preamp_dm 23.46 mV and cm_err 9.27 mV (17,476 points), so the change comes with the T-network. Its path has not been traced, and the row stands in the pending list.

## Two values

The same circuit has now read the start-up offset at ss_hot at two values only: 23.46 mV (the 2.08 um Cr, commit a4c6179, the sign-off's extraction) and 23.49 mV (the T-network, commit 2040ccd, with the OTA, clkgen and outdrv on netlists whose parallel fingers are merged), against 35.67 mV (the T-network, ad6d17b, the sign-off's extraction) and 35.78 mV (289e128, all five drawn cells merged). The merged netlists are the same circuit in fewer device instances, and they read the converter's figures to the third digit, so the offset does not follow the T-network's load as guessed above: it takes one of two values with equivalent netlists, which points to an early event of the start-up, such as which way the modulator's first decisions after INIT's release go, that numerical detail can tip. The startup runs of the clean-clone CI run of 2040ccd read 0.95 mV at tt, 23.49 at ss_hot, 10.24 at ss_cold and -9.04 at ff_cold, all inside the row's 30 mV, so the row is no longer in the pending list, but a margin that depends on which of two values a run takes is not a margin; init_balance stays listed until the inputs are released balanced. The event has not been traced.

## The last bit and the pair's sources

Two things were found with a copy of the start-up deck at ss_hot that writes MIC, REF, the preamp's outputs, Y and DOUT (commit 54594d7, the sign-off's extraction, reading 23.42 mV).

The two values are the last bit. The figure was the preamp's differential output averaged over the last clock cycle, and Cs1's charge from the DAC kicks that output by a step that depends on the bit: averaged one cycle at a time over the last 25 cycles, the same run read 23.1 to 24.4 mV after each 0 and 35.7 to 36.6 mV after each 1 (the loop idles at 0101 there), with MIC - REF steady at 5.3 mV. Which bit a run ends on follows the numerical detail of its netlist. The bench now averages the offset over the last eight cycles; the common-mode figure keeps its last cycle.

The 5.3 mV between the inputs comes from G1's power-up. The replica's 20 uA charges NBIAS, which carries about 360 pF of sink gates (MN1, MN2 and MNS, 43,000 um2 at 8.3 fF/um2), so NBIAS needs about 14 us to reach 0.8 V alone. Until the sinks take their current, the folding nodes and the pair's sources rise with VDD (1.51 V at 5 us at ss_hot), and when NBIAS arrives the sources fall by about 1.1 V within 1.5 us. The pair's gate capacitance drags both inputs with it, up to +486 mV and down to -351 mV on MIC (+229 and -147 mV on REF), against the INIT switches, and the two inputs then settle at different rates (MIC 1.4 us, REF 2.3 us). A copy of the deck with the preamp alone (no modulator) read MIC - REF 5.33 mV at 25 us, as the whole circuit did.

Fix: a follower from VDD to NBIAS on each folding node (MSU1 and MSU2, nfet_01v8_lvt, 20/0.5 um). While a folding node sits high it holds NBIAS one threshold below it, so the sinks come up with the supply; at bias the folding node is 0.40 to 0.45 V below NBIAS and the follower carries at most 2.7e-16 A (operating points at the four corners and the four crossings of benches/design.toml). Its peak current at ss_hot is 12 uA. With the preamp alone, the inputs' swing fell to +262/-218 mV on MIC at ss_hot (+272/-279 mV at tt, from +497/-495 mV), NBIAS is within 3% of its value 1.7 us after the ramp at ss_hot (0.85 us at tt, from 3.8 us), and MIC - REF at 25 us reads 0.43 mV at ss_hot. Five sizes were tried on that copy at ss_hot: nfet_01v8 4/0.5 um 1.74 mV, nfet_01v8 10/0.5 um 1.36 mV and 40/0.5 um 0.94 mV, nfet_01v8_lvt 10/0.5 um 0.61 mV and 20/0.5 um 0.43 mV.

What is left at tt is the INIT switches' charge: the inputs agree within 0.12 mV just before the release, and the release moves MIC by -1.5 mV (its 8 um switch) and REF by -0.2 mV (4 um switch and 30 pF), 1.25 mV in all.

| Corner | preamp_dm, mV | cm_err, mV | Time points |
|---|---|---|---|
| tt | -7.35 | 11.95 | 17,104 |
| ss_hot | 1.38 | 8.90 | 17,477 |
| ss_cold | -5.23 | 37.39 | 16,451 |
| ff_cold | -8.53 | 12.63 | 19,977 |

(`signoff sim signoff/mic_frontend.toml startup --corner C` with the follower and the eight-cycle average, the sign-off's extraction of the core.) preamp_noise, preamp_gain, g1_headroom and g1_third_order read the same figures at the four corners as the clean-clone CI run of 2040ccd (preamp_noise 4.984 uV at ss_hot, g1_headroom 55.46 mV at ss_hot). init_balance left the pending list with this change, and g1_startup stays with its figures updated.

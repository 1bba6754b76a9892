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

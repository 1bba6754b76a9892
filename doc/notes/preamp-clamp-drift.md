# Input drift from the pd2nw clamp in the converter

## What failed

converter at tt, 60 us runs copied from the sign-off deck: with the 10 kHz tone of 100 mVpp on MIC, the DC level of MIC falls at about 180 V/s, and the preamp's differential output at about 1 V/ms. Over the 256-cycle record this is a drift of about 18 mV at MIC.

## Cause

The same copy with both diode_pd2nw_05v5 clamps taken out of G1 drifts at 3 V/s. The drift is about ten times the 10 V/s that preamp_thd shows at 1 kHz (see the note on preamp distortion), so it grows with the signal frequency, as a charge pumped through a capacitance would. A minimum zero-biased junction cannot rectify the 0.75 nA that this takes, so the current is taken to be an artefact of the kit's diode model in ngspice transients. This has not been proven.

## Fix

None in the circuit yet. The drift is common to the bits and to the preamp samples that set the expected level, so the conversion error stays within 0.2 dB at the corners that finish (CI run of commit c2b7dc8). The clamp has to be replaced by one that the simulator integrates without this drift, or the model's behaviour has to be shown wrong, before preamp_thd can be judged. The row stays in the pending list.

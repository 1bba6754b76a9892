# Model SNDR

## What failed

The model's peak SNDR in 20 kHz misses the 70 dB row at every corner: 64.85 dB at tt, 54.80 dB at ss_hot, 62.26 dB at ss_cold and 61.51 dB at ff_cold (`signoff sim signoff/mic_frontend.toml model --corner CORNER -j 1`, the runs listed in the note on the real-number model). The noiseless runs, which leave the harmonics out, reach 73 dB at every corner and level but one (72.68 dB at -6 dBFS at ss_cold), so the loop is not the cause.

## Cause

The preamp's distortion. The model takes it from the preamp_thd deck, which reads -62.68 dBc at tt, -42.73 at ss_hot, -55.90 at ss_cold and -55.68 at ff_cold at 100 mVpp on MIC (-3 dBFS), with HD2 ahead everywhere. The SNDR therefore peaks well below full scale (at -10 dBFS at tt, at -20 dBFS at ss_hot), where the harmonics have fallen but the noise has not.

The noise floor leaves little room even without distortion. At tt the model counts about 28 uV in band at the modulator input from the preamp (5.05 uVrms at MIC), about 28 uV from the sampled noise of the first integrator (222 uV per sample, kT/C of Cs1 and the OTA's noise across Ci1 in PH2) and about 40 uV of quantization noise. A diagnostic run of the same tt parameters with the distortion terms set to zero, outside the bench, read a peak of 70.72 dB at -3 dBFS, and 71.18 dB with the integrators' sampled noise set to zero as well. The architecture's budget had 20 uV for the first integrator at 85 C, and the .noise estimate gives about 28 uV at every corner.

## Fix

Not made here. The preamp_thd row (-74 dBc) is the one to close, see the note on preamp distortion. With the preamp at -74 dBc and 5 uV, the model would still sit near 70.5 dB at tt, so the first integrator's sampled noise needs to come down too, by a larger Cs1 (with Ci1 to keep the ratio) or a quieter OTA in PH2.

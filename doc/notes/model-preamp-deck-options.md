# Model bench broken by the preamp noise deck's write options

## What failed

In the clean-clone CI run of commit 9d8fc91 the model bench stopped at every corner with "cannot read preamp_spectra.txt: could not convert string 'frequency' to float64".

## Cause

The model's extraction (model/extract.py) runs benches/preamp_noise.sp with its own control lines added at the end, and reads the spectra it writes there as bare columns. The noise deck had just learned to write its curves for the datasheet, and set ngspice's `wr_singlescale` and `wr_vecnames` to do so. Those settings stay on for the rest of the control section, so the extraction's `wrdata` also wrote a header line, which its reader refused.

## Fix

The noise deck unsets both options after its own `wrdata`. `signoff sim signoff/mic_frontend.toml model --corner tt` then ran through.

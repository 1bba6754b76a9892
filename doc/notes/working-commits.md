# Working commits named in the notes

Several notes name runs by the short hash of a working commit that `git log` does not show, because that line of work was committed again as four squashed commits. The runs were made on those working commits, and their figures were not run again on the squashed ones. The table says which commit of the history now carries each one's content and what differed.

| Working commit | Carried by | What it held |
|---|---|---|
| 42e6c6e, 8e774d8 | 9fa3805 | G1 window attempts 1 and 2 (note "G1 window attempts") |
| c03afd4 | 9fa3805 | G1 as committed, with the REF INIT switch at 4 um |
| 2ec899e | c42acff | OTA with degenerated sinks, int1_sc with Cs1 at 2 pF and Cr 2.05 um square |
| 070730f, f998bd4, 278f869 | c42acff | the same with Cr 2.08 um square, before the OTA's CMFB switches became transmission gates |
| f1feb7d, 0f32a20, cd7a8dd, 0ca2e76 | 3e47388 | loop comparison of int2's DAC coefficient, int2's DAC capacitor of 1.1 Cs2, the model's shares |
| 5570d09 | ddb2424 | the whole before the OTA's transmission-gate CMFB switches and the INIT settling study |
| 8f5c68a | ddb2424 | the whole with the REF INIT switch at 3 um, which ddb2424 returns to 4 um |

The README's results table and the datasheet's come from the clean-clone CI run that the README names, and each line of signoff/pending names the run of its own figures.

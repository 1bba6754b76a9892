# Cr against Ci1 over the corners

The row int1_resonator_gain reads the resonator coefficient from a fit of int1's step in the converter, and misses it by 8 to 47% at every corner. The fit cannot tell Cr from int1's own leak (note "MIM extraction", section int1_resonator_gain). This note measures Cr against Ci1 in the cell alone, where nothing else moves int1, and finds that the drawn cell is near its design value at typical but moves by about 7% each way with the kit's capacitor corners, which the row's 5% window cannot hold.

## The cell bench

`benches/int1_resonator.sp` runs int1_sc with its own switches and capacitors, the bench phases of the charge-ratio bench and a high-gain amplifier (gain 1e4 a side, so the leak is under 1e-4 a cycle). The input is held at the DAC's reference, so that Cs1 moves almost no net charge, and the resonator input RESP - RESN is +0.2 V in one run and -0.2 V in a second; the difference of int1's two steps over the 0.4 V difference is the difference equation's int2 coefficient, whatever Cs1 leaves. The deck runs at reltol 1e-6; a copy at 5e-7 read the same figure to five digits at ss_hot on the extracted cell.

`signoff sim signoff/int1_sc.toml int1_resonator --corner C` (extracted) and the same with `--schematic`, at commit 285580f, which adds the bench:

| Corner | Capacitor corner | Schematic | Extracted |
|---|---|---|---|
| tt | typical | -2.4933e-3 | -2.5898e-3 |
| ss_hot | high | -2.6715e-3 | -2.7435e-3 |
| ss_cold | high | -2.6725e-3 | -2.7410e-3 |
| ff_cold | low | -2.3270e-3 | -2.4443e-3 |

The window is -2.625e-3 to -2.375e-3. The extracted cell meets it at tt (+3.6%) and ff_cold (-2.2%) and misses it at both slow corners (+9.7%); the schematic misses it at both slow corners (+7.2%) and ff_cold (-6.7%). The extraction adds about 4% at every corner, which the note on MIM extraction traces to real wiring across Cr (about +3%) and the double count of its plates (under 1% on the ratio). The model bench's own capacitor extraction reads cr_ci1 = 2.720e-3 at ss_hot, so the model already carries this spread into model_sndr.

## Cause

The kit's MIM card is C = ca * A + cp * P, with A and P the drawn area and perimeter after the edge bias. Its capacitor corners move the two terms by very different shares: ca is 2.00 fF/um2 at typical, 2.231 at high and 1.778 at low (+/-11%), and cp is 0.19 fF/um at typical, 0.35 at high and 0.03 at low (+84% and -84%). A ratio of two capacitors keeps its value over the corners only if both have the same perimeter over area. Ci1 is 16 units of 11 um, whose perimeter term is 3.4% of each unit at typical; Cr is one 2.08 um unit, whose perimeter term is 15.5% of it. With the card's figures alone:

    Cr(high)/Cr(tt)   = (4.33 * 2.231 + 8.32 * 0.35) / (4.33 * 2.00 + 8.32 * 0.19) = 12.57 / 10.24 = 1.228
    Ci1(high)/Ci1(tt) = (121 * 2.231 + 44 * 0.35) / (121 * 2.00 + 44 * 0.19)        = 285.3 / 250.4 = 1.140
    Cr/Ci1 moves by 1.228 / 1.140 - 1 = +7.7% at high, and by 0.776 / 0.865 - 1 = -10% at low

which is the schematic's +7.2% and -6.7% within the edge bias that the sum leaves out. No single square unit can follow Ci1 at 10 fF: its perimeter over area is 4/W, 1.92 per um at 2.08 um against 0.36 at 11 um. A larger Cr would need a larger Ci1 in proportion, and OTA1 drives Ci1.

## What the converter's fit can resolve

The converter's fit reads int1's step over 255 cycles against the preamp's output, the bit and int2. Three copies of the converter bench with reltol halved to 5e-4 (`signoff sim signoff/mic_frontend.toml converter --corner C` on a clone of commit 09eed91 with that one parameter changed) gave waves at ss_hot, ss_cold and ff_cold; a short script read them with the bench's own routines and refitted the same steps with int1's held state and the previous bit as further columns:

| Corner | Bench's fit (int2) | + int1: int2, int1 | + int1 and the previous bit: int2, int1, bit | Residual (mV): bench's, + int1, + both | Cell alone |
|---|---|---|---|---|---|
| ss_hot | -2.842e-3 | -3.427e-3, +5.13e-4 | -2.774e-3, -2.91e-4, -1.10e-4 | 0.080, 0.071, 0.034 | -2.744e-3 |
| ss_cold | -3.174e-3 | -4.094e-3, +5.76e-4 | -3.244e-3, -7.9e-5, -7.9e-5 | 0.127, 0.120, 0.112 | -2.741e-3 |
| ff_cold | -3.356e-3 | -1.707e-3, -9.52e-4 | -1.997e-3, -7.34e-4, +2.3e-5 | 0.116, 0.100, 0.100 | -2.444e-3 |

The int2 coefficient moves by up to 50% with each added column, and the leak that the fit finds changes sign between corners, where OTA1's gain of 1690 (64.6 dB at ss_hot, from the model bench's extraction) gives about -3e-4. A 5% window on -2.5e-3 is 1.25e-4 per volt of int2; int2 spans about +/-0.16 V, so over 255 cycles with a residual of 0.1 mV the fit's own spread is about 8e-5 per volt for an independent column and twice that with int2's 0.89 correlation to int1, before any bias from what the columns leave out (the previous bit's term at ss_hot halves the residual). A 320-cycle record of one tone period therefore cannot measure this coefficient to its window; the cell bench above does, with nothing else moving int1.

The same three runs decided no bit against the sign of int2 (converter_decisions 0 at ss_hot, ss_cold and ff_cold, and 0 at tt in the earlier halved copy), where the bench's own tolerance gave one miss at ss_cold; see the note on latches flipped by long time steps.

## What would hold the window

The coefficient has to come from capacitors of Ci1's own unit. A T-network does it: Ca from RESP to a middle node, Cb from the middle node to the summing node, and Cc from the middle node to VCMI, with the middle node reset to VCMI in PH1. It passes Ca Cb / (Ca + Cb + Cc) of int2's charge, and with Ca = Cb = one 11 um unit that is 2.5e-3 of Ci1 for Cc = 23 units. All three are the unit that Ci1 is built from, so the ratio holds over the capacitor corners to the share of the middle node's junctions and bottom plates (about 40 fF against 5.75 pF). It costs 25 units a side against the cell's 80 today, and the cell's layout, isolation and converter runs would all be redone. It is not built.

## Status

Open. The cell's row int1_resonator_ratio and the converter's int1_resonator_gain both stand in the pending list with these figures.

# Cr against Ci1 over the corners

The row int1_resonator_gain reads the resonator coefficient from a fit of int1's step in the converter, and misses it by 8 to 47% at every corner. The fit cannot tell Cr from int1's own leak (note "MIM extraction", section int1_resonator_gain). This note measures Cr against Ci1 in the cell alone, where nothing else moves int1, and finds that a single 2.08 um Cr is near its design value at typical but moves by about 7% each way with the kit's capacitor corners, which the row's 5% window cannot hold. The cell now builds Cr as a T-network of Ci1's own unit, which holds the ratio to 0.2% over the corners (section T-network of Ci1's unit).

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

## T-network of Ci1's unit

Each side now builds Cr from the 11 um unit that Ci1 is made of, as a T-network between the two nodes that the 2.08 um Cr joined. Ca (CAP, one unit) runs from RTP, which MNRSP and MPRSP take to RESP in PH1 and MNRCP and MPRCP to VCM in PH2, to a middle node RMP. Cb (CBP, one unit) runs from RMP to RBP, which MREP holds at VCMI in PH1E and MRSP joins to the other summing node in PH2. Cc (CCP1 to CCP23) runs from RMP to VCMI. MRMP, a minimum nfet_01v8 like MREP, resets RMP to VCMI on PH1E, the early phase on which the bottom plates of Cs1 and Cb are reset too. The N side is the same with the sides exchanged.

In PH2 RTP steps by VCM - RESP while RBP stays at the virtual ground, so RMP follows by Ca / (Ca + Cb + Cc) of that step, and Cb passes

    Q = Ca Cb / (Ca + Cb + Cc) (VCM - RESP) = u / 25 (VCM - RESP)

into the other summing node, where u is one unit. Against Ci1 = 16 u this is 1/400, or 2.5e-3, whatever value the capacitor corner gives u.

### Plates

A unit's bottom plate is metal3, which faces the substrate, and its top plate is the capm plate, contacted on metal4 above it. All three groups have their top plate on RMP and their bottom plate on RTP, RBP or VCMI. A capacitance from those three nodes to the substrate passes no charge into Ci1, because the switches drive RTP in both phases, RBP sits at VCMI in PH1 and at the virtual ground in PH2, and VCMI is a reference. With Cc turned round, Magic's metal3 rates (12.37 aF/um2 and 40.99 aF/um) would put about 3.8 fF a unit, 87 fF in all, from RMP to the substrate. That would lower the ratio by 1.4% with a capacitance that does not follow the capacitor corners.

### Ratio with the wiring

Whatever else RMP carries adds to Cc, and whatever joins RTP to RBP directly adds to Cr. The extraction of the drawn cell (`signoff extract signoff/int1_sc.toml int1_sc --to build/ext`) gives RMP 40.6 fF to VSS, 12.0 fF to RMN, which counts twice because RMN moves the other way, and 0.6 fF to the clock lines and the rest. Magic puts 298.4 fF across Cc, 12.05 fF across Ca and 13.20 fF across Cb, of which 11.37 fF a unit is the double count that every unit carries (note "MIM extraction", section Single units), and 0.040 fF straight from RTP to RBP. With one unit at 248.6 fF at tt (an ngspice AC run of the kit's card) and Ci1's 200.8 fF of wiring:

    Ca = 248.6 + 12.05 = 260.7 fF     Cb = 248.6 + 13.20 = 261.8 fF     Cc = 23 x 248.6 + 298.4 = 6017.2 fF
    Cr = Ca Cb / (Ca + Cb + Cc + 65.2) + 0.04 = 10.375 fF
    Ci1 = 16 x 248.6 + 200.8 = 4179.2 fF     Cr / Ci1 = 2.483e-3

Against the 2.5e-3 of equal units, RMP's own 65 fF and the 37 fF of Cc's wiring beyond the units' share lower the ratio by 1.6%, and Ci1's 19 fF beyond its share lower it by 0.45%. The wiring across Ca and Cb beyond the share (0.7 and 1.8 fF) and the 0.04 fF from RTP to RBP raise it by 1.35%. This wiring does not follow the MIM card, and it moves the ratio by under 0.1% each way over the capacitor corners (2.4845e-3 with the card's high values and 2.4803e-3 with its low ones).

### Noise

RMP and RBP open together on PH1E and keep the thermal noise of the two nodes. In PH2 RBP is pulled to the virtual ground while RMP keeps its charge, and the noise charge that reaches Ci1 has the variance

    kT Cb (Ca + Cc) / (Ca + Cb + Cc) = kT 0.96 u

which is the kT/C of the load that the T-network puts on the summing node, 0.25 pF. The reset noise of RMP alone reaches Ci1 only by Cb / (Ca + Cb + Cc). In PH2 MRSP adds at most as much again on the same load. Cs1 samples kT Cs1 in each phase, so the T-network adds 0.96 / 8 = 12% to the kT/C power at int1's input (6% in rms), where the 10 fF Cr added 0.5%. The same 0.25 pF on each summing node in PH2 raises OTA1's noise gain (1 + Cp / Cs1)^2, with Cp about 150 fF before (note "First integrator's sampled noise", section OTA noise in PH2), from 1.15 to 1.42.

The model bench now counts the T-network's kT/C of PH1 beside Cs1's, from the load that it reads off the netlist (cr_load, 251.5 fF at tt on the extracted cell), and its .noise run of PH2 holds MRSP and OTA1's larger noise gain. It reads int1's sampled noise at 120.39 uV a sample at tt, 15.05 uV in band, against 114.26 uV (14.28 uV) without the change and the line of 18 uV.

### Settling and injection

MRMP's resistance at VCMI, from an ngspice operating point with 1 mV across it, is 4.2 kOhm at tt, 9.0 kOhm at ss_hot, 7.7 kOhm at ss_cold and 2.5 kOhm at ff_cold. On the T-network's 25 units (6.2 pF at tt and 7.05 pF at the high capacitor corner) that gives 26 ns at tt and 63 ns at ss_hot, against about 180 ns of PH1E, so about 6% of RMP's step is left at ss_hot. That does not reach Ci1. Cb passes Cb times RMP's change in PH2, which is Ca / (Ca + Cb + Cc) of RTP's change as long as RBP starts and ends at the same level, so RMP's starting level drops out. The reset only holds RMP's level against leakage and injection. RMP moves by 4% of int2 each cycle, 14 mV for 0.35 V.

The other switches now settle more than 10 fF, and they keep their sizes. RBP sees Cb in series with Ca + Cc, 0.27 pF at the high corner, which MREP and MRSP settle in 2.4 ns at ss_hot. RTP sees Ca in series with Cb + Cc, the same 0.27 pF, and its transmission gate is weakest at 0.9 V, 12.9 kOhm at ss_cold, which gives 3.5 ns.

When PH1E falls, MRMP's channel charge W L Cox (VGS - Vt), about 0.063 um2 x 8.3 fF/um2 x 0.75 V = 0.4 fC at tt, leaves partly on RMP, an estimated 0.3 fC with the overlap's feedthrough. RBP opens on the same edge, so that charge divides between the two floating nodes, and the share that reaches Ci1 in PH2 is Cb / (Ca + Cb + Cc), 0.012 fC. It is the same every cycle, since RMP sits at VCMI, and the same on both sides, so it can at most shift int1's offset, by 6 nV at the input. MREP's own injection into RBP reaches Ci1 whole, as it did with the 2.08 um Cr.

### Layout

The T-network sits between the array and the switch row, in seven rows of the unit at a pitch of 18.2 um above a row of dummies, with the array's dummy columns continued down beside it. Every unit of Ca, Cb and Cc therefore has units on all four sides, as Ci1's do. The left half holds the P side and the right half its mirror image. From the ring inward, the left half's bottom row holds Cc, Ca, Cc and Cb, the next five rows hold Cc, and the top row holds three dummies and one Cc beside the axis. Ca and Cb are kept a unit apart, because their metal3 plates side by side, 2.14 um apart, would put about 0.3 fF straight across the T-network, 3% of Cr, by an estimate from Magic's metal3 sidewall rule. The units face the other way from the array's, with their bottom-plate contacts outward, so that the RM spines beside the axis run over top plates of their own net.

Each row's top plates run up to the lower metal5 track of the channel above, RMP or RMN, and its bottom plates run down to the upper track of the channel below, VCMI. RTP and RBP run on the lowest channel's lower track from Ca and Cb to drops at x = 46.0 um, between MNRSP and MPRSP, and 61.0 um, between MRSP and MRMP. The drops are 15 um apart, and RTP's passes no stub or track of a summing node or of BP and BN, since any coupling from RTP to a node that reaches a summing node lies straight across Cr. RMP's tracks join on a metal5 spine 1.7 um left of the axis and RMN's on its mirror, and VCMI's tracks join on a metal5 spine at each outer edge. The spines and drops cross the dummy row on metal5 and go down on metal4 to their metal2 tracks in the switch row, where MRMP and MRMN sit at the inner ends.

The switch row is now 145.6 um further down, and the join lines of TP and BP run that much further side by side. A VCMI line between them, from the array's bottom row to the switch row on each side, takes the coupling that the extra length would put across Cs1.

The extraction puts 0.040 fF from RTP to RBP, 0.0047 fF from RTP to SUMP, 0.0066 fF from RTP to BP and nothing from RTP to SUMN or BN, and `python3 layout/pair_caps.py build/ext/int1_sc.spice` finds all 118 pairs of the two halves within 2% or 0.3 fF, RMP and RMN included.

| Figure | 2.08 um Cr | T-network |
|---|---|---|
| Bounding box of build/gds/int1_sc.gds | 174.6 um by 195.325 um | 174.6 um by 340.925 um |
| Area | 34104 um2 | 59526 um2 |
| Wiring capacitance, all nets | 1470.4 fF | 2615.9 fF |

### Runs

`signoff run signoff/int1_sc.toml -j 1` on a clone of commit a4c6179 with this change ended SIGNOFF PASS, with DRC clean in KLayout and Magic, LVS matching uniquely (63 devices and 33 nets after netgen merges the parallel units, and the 23 pins) and the planted fault caught by LVS. The schematic column comes from `signoff sim signoff/int1_sc.toml int1_resonator --corner C --schematic` on the same clone.

| Corner | Capacitor corner | int1_resonator_ratio, schematic | int1_resonator_ratio, extracted | int1_charge_ratio, extracted |
|---|---|---|---|---|
| tt | typical | -2.4993e-3 | -2.4820e-3 | 0.50079 |
| ss_hot | high | -2.4993e-3 | -2.4843e-3 | 0.50061 |
| ss_cold | high | -2.4995e-3 | -2.4840e-3 | 0.50061 |
| ff_cold | low | -2.4995e-3 | -2.4798e-3 | 0.50109 |

The extracted cell reads 0.7% below 2.5e-3, as the sum above gives, and moves by 0.2% over the corners, where the 2.08 um Cr moved by 12%. int1_charge_ratio read 0.50100, 0.50081, 0.50081 and 0.50137 with the 2.08 um Cr (note on the int1_sc layout, section Figures).

### Cost

The T-network loads each summing node with 0.25 pF in PH2 and int2's output with 0.24 pF in PH1, where the 2.08 um Cr put 10 fF on each. OTA1's loop in PH2 crosses over at 11.55 MHz at tt instead of 12.80 MHz, and int1's settling error on its largest step grows by about 40% at the slow corners, past 0.1% at ss_hot. The settling figures come from `signoff sim benches/design.toml int1_settle --corner C -j 1` and the model's from `signoff sim signoff/mic_frontend.toml model --corner tt -j 1`, both on a clone of commit a4c6179 without and with this change.

| Figure | Corner | 2.08 um Cr | T-network |
|---|---|---|---|
| int1_settle settle_error_ppm, 375 mV step | ss_hot | 877.9 | 1229.4 |
| int1_settle settle_error_ppm | ss_cold | 286.4 | 416.4 |
| int1_settle int2_settle_error_ppm, 110 mV step | ss_hot | 44.6 | 52.8 |
| int1_settle int2_settle_error_ppm | ss_cold | 17.3 | 25.5 |
| model int1_noise_uvrms, a sample | tt | 114.26 | 120.39 |
| model ota1_crossover_mhz | tt | 12.80 | 11.55 |
| model sndr_db | tt | 67.60 | 67.66 |

### Trials set aside

The first layout had no VCMI line between the join lines of TP and BP. Every row was met, but int1_charge_ratio rose to 0.50254 at tt, 0.50216 at ss_hot and ss_cold and 0.50309 at ff_cold, because the longer join lines put 109.67 fF across Cs1's plates against 103.37 fF before. With the VCMI line the extraction gives 102.43 fF.

The RM spines were then moved to 64.0 um and 71.0 um, with RBP's drop at 58.0 um, to cut the 12 fF between RMP and RMN. With that layout the extracted int1_resonator deck stopped at ss_cold with "Timestep too small" on vdnb#branch 4 ps into its second run, with the VCMI line and without it. A copy of the deck with abstol 1e-14, or with reltol 1e-5, read -2.4868e-3, so the step control failed and not the circuit. The spines went back to 65.8 um and 69.2 um, where the deck runs at every corner. You should expect the deck's tolerances (reltol 1e-6 and abstol 1e-15) to stall it again on another extracted layout.

## Status

The row int1_resonator_ratio of int1_sc is met at every corner on both netlists and has left the pending list, and int1_sc signed off PASS on its own configuration in the clean-clone CI run of commit ad6d17b. In that run the converter finished only at ff_cold (note "Whole-circuit run time", section Time-out in the CI of ad6d17b), where its fit reads int1_int2 at -3.558e-3 with the T-network against -3.356e-3 with the 2.08 um Cr at reltol 5e-4, so the converter's row int1_resonator_gain stays pending; its fit cannot resolve the coefficient to the window in any case (section What the converter's fit can resolve). The same run read isolation_charge at 2.94, 1.79, 1.10 and 6.03 uV at tt, ss_hot, ss_cold and ff_cold and the model's peak SNDR at 67.66, 59.05, 60.70 and 61.62 dB. The noiseless model at -6 dBFS read 72.87 dB at ss_cold, under the row model_sqnr_m6's 73 dB, where the 2.08 um Cr read 73.80. The difference equation alone scatters by about 1 dB either side of 73 dB at that level over three tones, at the design's Cr/Ci1 as at 2.48e-3 and 2.74e-3, so the row sits at the loop's own ceiling (pending list, model_sqnr_m6).

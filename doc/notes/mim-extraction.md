# MIM extraction

Magic extracts each MIM capacitor of a drawn cell as the kit's subcircuit (sky130_fd_pr__cap_mim_m3_1 with its w and l), whose value comes from the model card, and adds a wiring capacitor across the two plates. Most of that wiring capacitor is counted twice. It is the top plate's metal4 contact seen straight through the capm plate down to the metal3 bottom plate, and the card already holds the coupling between the plates. What a drawn cell adds beyond a lone unit is real wiring and must be designed for.

With the kit's rules a lone 11 um unit gets 11.37 fF across its plates (4.6% of its 249.24 fF), of which 10.06 fF is counted twice, and the 2.08 um Cr gets 0.54 fF (5.4% of 10.01 fF), of which 0.34 fF is counted twice. The rest is the edge of the top plate's metal4, which the card's perimeter term probably holds too. Every extracted MIM therefore reads 4.3 to 5.4% high, so the absolute scales of an extracted bench (the integrator's volts per coulomb, isolation_scale) read about 5% off. Ratios of capacitors barely move, because Cr and Ci1 are raised by nearly the same share. The double count moves Cr/Ci1 by less than 1%.

## Cause

The kit's Magic technology file (version 1.0.493, with Magic 8.3.629) places the MIM layers mimcap and mimcc on a plane of their own, cap1. In the extract section, cap1 comes after every metal in the plane order (metal3 at 6, metal4 at 7, cap1 at 12), and a comment there says that the MIM layers were put out of order on purpose. Magic counts as a screen between two layers only what lies on the planes between them in that order, so it sees nothing between the top plate's metal4 and the bottom plate's metal3. These two rules of the extract section then apply over the whole top plate:

```
defaultoverlap     allm4 metal4 allm3 metal3 84.03
defaultsideoverlap allm4 metal4 allm3 metal3 70.52
```

The generator draws the metal4 of the top plate over its contact (mimcc), 0.2 um inside the capm edge, so capm lies under all of it. capm is a conductor at the top plate's potential, and the field from the metal3 below ends on it. The coupling between capm and metal3 is the card's area term, and the coupling at its edge is the card's perimeter term. The kit's device description of the MiM capacitor gives the same two terms (2 fF/um2 area capacitance and 0.19 fF/um periphery capacitance, nominal). No cap rule in the extract section names mimcap or mimcc, so everything Magic adds across a lone unit comes from its metal4 contact.

The same fault was found in another open kit (IHP SG13G2), whose Magic rules were fixed by giving the MIM layer a plane of its own between the two plates (the change titled "Corrects the MiM cap layers for parasitic extraction").

## Single units

`make mim` draws single units with the kit's generator, extracts each with `signoff extract` as the sign-off extracts a drawn cell, and fits the results with `layout/mim_fit.py`. It then extracts the same units again with a copy of the technology file in which cap1 lies between metal3 and metal4 (and cap2 between metal4 and metal5), which is what the capm plate does physically. The figures below come from `make mim` at commit e7e6291, with the card at typical.

| Unit (um) | Contact cover | Card (fF) | Across the plates, kit's rules (fF) | Share | Across the plates, cap plane between (fF) | Share |
|---|---|---|---|---|---|---|
| 2.08 by 2.08 | 100% | 10.01 | 0.544 | 5.43% | 0.208 | 2.07% |
| 4 by 4 | 100% | 34.62 | 1.744 | 5.04% | 0.443 | 1.28% |
| 6 by 6 | 100% | 75.94 | 3.653 | 4.81% | 0.689 | 0.91% |
| 8 by 8 | 100% | 133.26 | 6.234 | 4.68% | 0.935 | 0.70% |
| 5 by 20 | 100% | 208.23 | 10.331 | 4.96% | 2.046 | 0.98% |
| 20 by 5 | 100% | 208.23 | 9.214 | 4.42% | 0.929 | 0.45% |
| 11 by 11 | 100% | 249.24 | 11.366 | 4.56% | 1.303 | 0.52% |
| 15 by 15 | 100% | 459.88 | 20.562 | 4.47% | 1.795 | 0.39% |
| 20 by 20 | 100% | 813.18 | 35.838 | 4.41% | 2.409 | 0.30% |
| 25 by 25 | 100% | 1266.48 | 55.315 | 4.37% | 3.023 | 0.24% |
| 30 by 30 | 100% | 1819.78 | 78.994 | 4.34% | 3.637 | 0.20% |
| 11 by 11 | 60% | 249.24 | 7.566 | 3.04% | 0.449 | 0.18% |
| 11 by 11 | 30% | 249.24 | 4.561 | 1.83% | 0.274 | 0.11% |

The fit takes the eleven units at full contact cover and fits the card's value plus the wiring across the plates against the card's own plate area and perimeter, (w - 0.025 um)(l - 0.025 um) and twice their sum at typical, with a constant.

| Term | Card | Fitted, kit's rules | Fitted, cap plane between | Magic's metal4-to-metal3 rule |
|---|---|---|---|---|
| Area (fF/um2) | 2.0000 | 2.0840 | 2.0000 | 0.0840 |
| Perimeter (fF/um) | 0.1900 | 0.2196 | 0.2207 | 0.0705 |
| Constant (fF) | 0 | -0.054 | -0.045 | |

Both fits leave at most 0.56 fF, from the two 5 by 20 um units.

The extra area term is exactly Magic's metal4-to-metal3 overlap rate. It vanishes when capm is allowed to screen. A wiring capacitance that scales with the plate area is the plate coupling itself, which the card's 2.00 fF/um2 already holds, so this term is counted twice.

The contact cover separates the capacitor from its contact. At 100%, 60% and 30% cover the capm plate, the metal3 plate and the card's value are the same, and only the metal4 over the contact shrinks (112.6, 67.6 and 33.8 um2). The kit's rules follow the metal4: 84.03 aF/um2 of it is 9.46, 5.68 and 2.84 fF, and the rest is 1.7 to 1.9 fF of edge. A real plate-to-plate capacitance would not depend on how much of an equipotential plate is contacted.

What is left with capm screening is a perimeter term of 0.031 fF/um, 16% of the card's. Most of it is the side of the top plate's metal4 facing the bottom-plate contact strip that the generator draws along one side: the 5 by 20 um unit, whose strip runs along a 20 um side, reads 1.12 fF more than the 20 by 5 um unit. Whether the card's perimeter term holds that edge cannot be told from the kit. The card's own periphery term spans 0.11 to 0.27 fF/um between its limits, so this edge stays inside the card's spread, at 0.5% of an 11 um unit and 2.1% of Cr.

## In int1_sc

The drawn cell adds wiring beyond what a lone unit carries: channel tracks beside each other, stubs over the exposed metal3 and, for Cr, the switch-row tracks. `layout/mim_fit.py --cell` lists each capacitor of an extracted cell with the card's value and the wiring across its plates. `layout/mim/crop.tcl` extracts a window of a flat cell, or the whole cell with another technology file, the same way.

| Capacitor | Card (fF) | Kit's rules, before (fF) | Kit's rules, after (fF) | Cap plane between, before (fF) | Cap plane between, after (fF) | Lone units, kit's rules (fF) |
|---|---|---|---|---|---|---|
| Ci1 (SUMP to OUTP, 16 units) | 3987.88 | 200.80 | 200.80 | 39.15 | 39.15 | 181.86 |
| Cs1 (TP to BP, 8 units) | 1993.94 | 103.37 | 103.37 | 22.54 | 22.54 | 90.93 |
| Cr (RTP to RBP) | 10.01 | 1.277 | 0.763 | 0.923 | 0.403 | 0.544 |

Before is the cell of commit ddb2424, after that of commit 6a6a04f. The N side reads the same within 0.1 fF.

### Cr's wiring

Before commit 6a6a04f, RTP and RBP ran on the two upper metal2 tracks of the switch row, 0.8 um apart, side by side for 6.5 um between the bottom plate's first switch (MREP) and Cr itself. A window of 10 um around Cr extracted 1.277 fF across its plates with everything drawn, 0.723 fF with the metal2 erased, 1.139 fF within 5 um and 0.718 fF within 3 um. The tracks put 0.55 fF across Cr, 5.5% of it, and that coupling is real.

The top plate now leaves Cr on metal4, 0.9 um above its track, and runs to a stack 12.5 um from the axis, between its own last switch and the bottom plate's first. The RTP track ends there, before the RBP track begins. The same window now reads 0.763 fF, and 0.693 fF with the metal2 erased. The remaining 0.15 fF beyond the lone unit comes from the stubs round Cr.

`signoff run signoff/int1_sc.toml -j 2` at commit 6a6a04f ended SIGNOFF PASS: DRC clean, LVS matching 78 devices and 23 ports, the planted fault caught by LVS, and int1_ratio.cs_ci_ratio 0.50100 at tt, 0.50081 at ss_hot and ss_cold and 0.50137 at ff_cold, as before. The area is unchanged at 34104 um2, the wiring capacitance of all nets is 1470.4 fF (1470.5 before), and `layout/pair_caps.py` finds all 100 pairs within 2% or 0.3 fF.

### Ratios

Cr/Ci1 at typical, from the card's values plus the wiring across each capacitor's plates:

| Case | Before | After |
|---|---|---|
| Schematic | 2.510e-3 | 2.510e-3 |
| Extracted, kit's rules | 2.694e-3 (+7.4%) | 2.572e-3 (+2.5%) |
| Extracted, cap plane between | 2.714e-3 (+8.2%) | 2.585e-3 (+3.0%) |

The double count moves the ratio by -0.7% before and -0.5% after. The real wiring across Cr moved it by about +7% before the new route and moves it by about +3% now (+1.5% if the card's perimeter term holds the unit's own edge).

## int1_resonator_gain

The row fits int1's step per cycle against the preamp's output, the bit and int2, and reads the int2 coefficient as the resonator gain. `signoff sim signoff/mic_frontend.toml converter --corner tt -j 1 --out build/runs/conv_tt` with the new route (commit 25f76da, int1_sc as drawn at 6a6a04f) took 31 minutes and read:

| Figure | Value |
|---|---|
| converter.int1_int2 | -3.339e-3 |
| converter.int1_vin | 0.4999 |
| converter.int1_bit | -0.2002 |
| converter.int2_int1 | 0.2496 |
| converter.int2_bit | -0.1104 |
| converter.int1_fit_rms_mv | 0.0992 |
| converter.wrong_decisions | 0 |

The overview's table of results gives -3.547e-3 at tt for the earlier route, so the new route moved the figure by 6%, about as much as Cr's real wiring. The row still misses its window (-2.625e-3 to -2.375e-3) by 27%, and at the capacitor level the extracted Cr/Ci1 is only 2.5% above the schematic's. The rest of the miss is therefore not in the capacitors, and neither the double count nor Cr's wiring explains it.

The fit is one place to look. int1 and int2 correlate strongly over the record (0.89), and the fit has no column for int1's own state, so any leak of the first integrator (the OTA's finite gain) lands partly on the int2 coefficient. Refitted from the same waves with int1's held state as a fourth column, with the bench's own fit routine, the leak reads -1.19e-3 a cycle, the int2 coefficient -1.33e-3 and the residual falls from 0.099 to 0.068 mV. Neither fit gives the coefficient alone, so this only shows that the row cannot separate Cr from the leak.

## How to rerun

Make the units, extract them, fit them, and repeat with the cap plane between the plates:

```
make mim
```

The results go to build/mim/fit.md and build/mim/shield.md. List the capacitors of int1_sc as the sign-off extracts it:

```
make netlists build/gds/int1_sc.gds
signoff extract signoff/int1_sc.toml int1_sc --to build/ext --out build/signoff/ext_int1
python3 layout/mim_fit.py --cell build/ext/int1_sc.spice
```

Extract the whole cell with the cap plane between the plates, or a window round CRP with or without its metal2:

```
mkdir -p build/crop && cd build/crop
CROP_TECH=../mim/shield/sky130A.tech CROP_CELL=flat CROP_GDS=../signoff/ext_int1/cells/int1_sc/flat.gds \
  CROP_X=67.5 CROP_Y=80 CROP_HALF=500 CROP_NAME=shield \
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/mim/crop.tcl < /dev/null
CROP_ERASE=m2 CROP_CELL=flat CROP_GDS=../signoff/ext_int1/cells/int1_sc/flat.gds \
  CROP_X=62.77 CROP_Y=-18 CROP_HALF=10 CROP_NAME=crp \
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/mim/crop.tcl < /dev/null
python3 ../../layout/mim_fit.py --cell shield.spice
```

The window's nets lose their names, because the labels outside it are erased, and the cap plane's copy of the technology file reads the labels as label0x, label1x and so on. Identify each capacitor by its units and size.

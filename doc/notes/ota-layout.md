# OTA layout

The OTA is drawn in three rows of kit MOSFETs, each device with its own guard ring from the kit's generator. The PMOS row sits in a VDD well, the input pair in its own well on TAIL, and every NMOS in one row whose rings all go to VSS. The input pair is split into four quarters in ABBA order, and the load, cascode and CMFB switch devices are mirrored about the tail. Source and drain straps run in metal2 across the fingers, links between rows in metal3, and the four CMFB capacitors sit below the NMOS row. The schematic is unchanged, and each device keeps its W, L and finger count.

## Guard rings of unequal height

### What failed

Magic refused the first placement with "This layer can't abut or partially overlap between subcells" where two devices of different width per finger shared a guard-ring side, for example MN2 beside MN1.

### Cause

The generator draws the ring's contact layer along each side. Two rings of unequal height that share a side overlap only in part, which Magic does not allow between subcells.

### Fix

Neighbours of unequal height keep a 0.6 um gap, and each ring gets its own ties to its strap. In the PMOS row the n-well is filled across each gap, because two well pieces 0.6 um apart break the 1.27 um well spacing.

## Via2 enclosure

### What failed

The first cut had 428 via2.4a and 150 met3.4 errors in Magic.

### Cause

A via2 contact area of 0.32 um with metal2 flush to it leaves the cut's metal2 enclosure short on one pair of sides, and the metal3 link of the same width leaves no metal3 beyond the contact area.

### Fix

Each via2 is a 0.28 um contact area with 0.05 um of metal2 beyond it on two sides and metal3 0.34 um wide.

## MIM top-plate via

### What failed

Magic reported capm.11 on the two larger capacitors.

### Cause

The via3 that takes each top plate down to metal3 sat 0.8 um above the capacitor's metal3 plate, and its metal3 is an unrelated net there.

### Fix

The via3 now sits 1.6 um above the plate.

## CMFB gate left open

### What failed

LVS found 29 nets in the layout against 28 in the schematic. The gates of MNSP and MNSN formed a net of their own, apart from CMC.

### Cause

The stub from their gate bar down to the CMC strap was placed by its index in the list of guard-ring lines. The gaps for unequal rings added lines to that list, so the stub landed in a gap between two other devices.

### Fix

The stub uses the line between MNSP and MNSN. LVS then matched.

## Figures

The run `signoff run signoff/ota.toml` at commit b7783eb ended SIGNOFF PASS. The cell's area is 2005.6 um2 and its extracted wiring capacitance is 232.0 fF. The DC gain at 0.4 V differential output in PH2, on the extracted netlist, is 63.14 dB at tt, 62.69 dB at ss_hot, 64.54 dB at ss_cold and 63.02 dB at ff_cold.

The wiring is not symmetric everywhere. OUTP carries 9.4 fF and OUTN 6.6 fF, FP 10.4 fF and FN 11.9 fF, INP 5.8 fF and INN 5.0 fF. These are small against the integrator capacitors, and the loop margins on the extracted OTA stay within about 5 degrees of the schematic's, as the table below shows. A second cut should still mirror the output and folding-node routes.

## Loop margins with the drawn OTA

You cannot run the stability bench on the extracted OTA as it stands, because its lone-OTA headroom section probes 40 devices by their schematic names (for example `@m.xotac.xmnb...`), and the extracted netlist renumbers the devices. With those probes replaced by a constant in a scratch copy of the bench and of the models configuration, the extracted OTA gave these phase margins in degrees, schematic in brackets.

| Corner | ota1_pm | ota1_cm_pm | ota2_pm | ota2_cm_pm |
|---|---|---|---|---|
| tt | 95.1 (96.6) | 97.1 (99.4) | 89.0 (90.5) | 77.6 (73.9) |
| ss_hot | 104.9 (107.7) | 115.2 (116.8) | 85.2 (86.8) | 80.3 (76.1) |
| ss_cold | 106.8 (109.3) | 103.7 (98.6) | 82.6 (84.4) | 79.6 (76.4) |
| ff_cold | 89.7 (91.1) | 91.7 (91.9) | 85.5 (87.1) | 76.6 (72.5) |

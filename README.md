# Microphone front end

This IP is the microphone input of a SKY130 microcontroller. An electret capsule on the MIC pin becomes a 1-bit stream at 2.56 MHz on DOUT. A gm-opamp-RC preamplifier gives 15 dB of gain, a second-order single-bit switched-capacitor delta-sigma modulator converts its output at an oversampling ratio of 64 for a 20 kHz band, and a delayed driver puts each bit on the pad at least 4 ns after the falling sampling edge. Analog and digital share one 1.8 V pad pair with no regulator, so the driver's bounce must die out before the next sample (time-domain noise isolation). The clock, the references and the bias currents come from the microcontroller.

```
 capsule          MIC                 VINP/VINN                                              Y
 2.5p series ----+--[G1 gm]==[A1 + R1||C1]===[int1: Cs1, Ci1, OTA]===[int2: Cs2, Ci2, OTA]==+==[comparator]==+
 2.5p shunt      |  clamp diodes,               ^   ^                ^                      |                 |
                    INIT switches                |   +-- Cr <---------+----------------------+                 |
                                                 +-- DAC: VREFP/VREFN by DP = PH2 & Y, DN = PH2 & !Y -----------+
 CLK --[clkgen: PH1 PH1E PH2 PH2E CMP DP DN]            Y, PH1E --[outdrv: inverter delay, flop, pad driver]-- DOUT
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one pad pair |
| MIC | analog in | 0 V DC | capsule node, DC set by zero-biased kit diodes |
| CLK | digital in | 2.56 MHz | high in PH1 |
| DOUT | digital out | 1-bit stream | a 1 means the input was above the DAC level |
| VCM, VCMI | reference | 0.90 V, 0.45 V | output and OTA input common mode |
| VREFP, VREFN | reference | 1.10 V, 0.70 V | DAC levels, full scale 0.400 V differential peak |
| IB_G1, IB_A1, IB_OTA1, IB_OTA2 | bias in | 5 uA each | into a diode-connected NMOS |
| INIT | digital in | high at power-up | holds both G1 inputs at VSS until G1's bias has settled |

Assert INIT while the supply comes up and release it about 10 us after VDD is stable, before the signal matters. G1's bias settles in about 7 us after the supply ramp, and the inputs of G1 are left with whatever charge they hold at the release.

## Results

Every figure below comes from the CI run of commit c2b7dc8 (`.ci/run` on a clean clone, which runs `signoff run signoff/mic_frontend.toml` whole) on the schematic netlists with estimated wire loads (no layout exists yet), at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). The bench that makes each figure is named in the table. The loop figure comes from `make loop`.

| Figure | Bench | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Conversion error, dB | converter | +/- 0.5 | -0.19 | -0.09 | -0.03 | no figure | met at tt, ff_cold over its ceiling |
| Supply current, uA | converter | 550 at tt | 419.9 | 413.7 | 408.7 | no figure | met |
| Start-up common-mode error, mV | startup | 100 | 43.1 | 42.9 | 41.9 | 43.9 | met |
| Preamp offset 10 us after INIT, mV | startup | +/- 30 | -0.55 | 1.02 | 0.22 | 1.39 | met |
| Preamp gain at 1 kHz, dB | preamp_ac | 14 to 16 | 14.97 | 14.81 | 15.74 | 15.04 | met |
| Preamp noise, 20 Hz to 20 kHz, uVrms | preamp_noise | 5 | 4.61 | 6.26 | | | missed at ss_hot |
| Preamp THD at 100 mVpp, dBc | preamp_thd | -74 | -29.7 | -31.9 | -38.7 | no figure | missed |
| Preamp offset, mean -/+ 3 sigma of 20 samples, mV | preamp_offset | +/- 30 | -21.4, 25.8 | -24.2, 29.5 | -24.4, 29.6 | -18.7, 22.2 | met |
| A1 phase margin, deg | stability | 55 | 63.7 | 67.9 | 77.9 | 61.5 | met |
| A1 common-mode phase margin, deg | stability | 55 | no figure | no figure | no figure | no figure | loop of the wrong sign |
| OTA1 phase margin, worse phase, deg | stability | 55 | 96.6 | 107.7 | 109.3 | 91.1 | met |
| OTA1 common-mode phase margin, deg | stability | 55 | 99.4 | 116.8 | 98.6 | 91.8 | met |
| OTA2 phase margin, worse phase, deg | stability | 55 | 90.5 | 86.8 | 84.4 | 87.1 | met |
| OTA2 common-mode phase margin, deg | stability | 55 | 73.9 | 76.1 | 76.4 | 72.5 | met |
| Isolation delay, settling and charge | isolation | 4 ns, 0 ns, 30 uV | no figure | no figure | no figure | no figure | bench does not finish |
| Loop SQNR in 20 kHz, plain and with Cr, dB | make loop | | 71.3 and 74.6 | | | | difference equation, no corners |

The preamp noise row applies at tt and ss_hot only. The CI run took 13 minutes on 8 cores, and `.ci/run` prints each bench's run time. The model, the decimator and the drawn core are not built yet, so their rows have no figure. `signoff/pending` gives the reason for every row not met.

## Using the project

You need ngspice, xschem, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff` judges every bench against the specification and prints one of SIGNOFF PASS, OPEN, PARTIAL or FAIL on its last line. Only SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, which the run prints too.

Run the whole circuit at typical and print its figures:

    make typical

Pass the unit tests of the measurement scripts and the loop script:

    make tests

`make layout` draws the core cells in Magic into build/gds, `make bench BENCH=stability CORNER=ss_cold` runs one bench at one corner, `make long` runs the long transistor record at typical, `make loop` prints the SQNR of the loop with and without the resonator, and `make signoff` runs the whole sign-off. `.ci/run` is what CI runs: it installs what it needs, netlists the schematics, draws the core, runs the tests, the whole sign-off and the sign-off of each drawn cell (DRC, LVS, extraction and its own row), and prints the pending list and each bench's run time.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics (g1, a1, prefb, ota, int1_sc, int2_sc, comparator, clkgen, outdrv, decap) and the xschemrc |
| spice/ | the levels above: preamp, modulator, mic_frontend, with the estimated loads of the routes between blocks |
| layout/ | one Magic Tcl script for each drawn cell (int1_sc, ota, comparator, clkgen, outdrv) |
| benches/ | ngspice decks and their measurement scripts |
| model/ | the loop's difference equation, which sets the loop coefficients |
| signoff/ | the sign-off configuration, the copy of the locked limits, a configuration of kind analog for each drawn cell, the pending list |
| tests/ | unit tests, planted faults (tests/faults) |
| doc/ | the design review table, the design notes and the script that writes the results table |

The sign-off runs every bench listed in its configuration. A few decks are design aids that it does not run:

| Deck | Use |
|---|---|
| benches/clkgen_check.sp | clock phases, comparator and driver on ideal supplies |
| benches/modulator_check.sp | the modulator on its own at a DC input |
| benches/a1_cm_step.sp | the forced step across A1's common-mode sense resistors |
| benches/ota_headroom.sp | the OTA's gain and least Vds - Vdsat at the centre and at 0.35 V a side; it reads device operating points by their schematic names, so run it with `signoff sim benches/design.toml ota_headroom --schematic` |
| benches/converter_long.sp | 4200 cycles of the whole circuit, run by `make long` (hours) for the SNDR of a long record |

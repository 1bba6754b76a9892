Design review findings
======================

The plan of the front end was reviewed before any circuit existed, and a
second reading of the plan added four more cases (14 to 17). Each finding
below gives the failing case, its severity, the fix that the design carries
and the test or run that covers it. A run is named by its bench and corner
in the sign-off configuration ``signoff/mic_frontend.toml``. Where a part
that would carry a finding is not built yet, the finding is listed in
``signoff/pending`` under that part.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Quantization noise taken from the linear formula
     - The plain second-order loop at OSR 64 gives about 71 dB SQNR at
       best, which leaves no room for the preamp, kT/C and distortion terms
       under the 70 dB SNDR row.
     - high
     - Resonator capacitor Cr from int2 into int1, Cr/Ci1 = 2.5e-3, which
       puts the noise-transfer zeros near 10 kHz.
     - ``make loop`` (model/loop.py, tested by tests/test_loop.py) prints
       SQNR with and without Cr: 71.3 dB without and 74.6 dB with
       Cr/Ci1 = 2.5e-3, best of -6, -4 and -3 dBFS over 2^15 samples. The
       model's noiseless SQNR run and the model_sndr row are pending with
       the model.
   * - 2
     - G1 degenerated to only 2/gm cannot reach -74 dBc
     - A lightly degenerated pair gives -55 to -72 dBc at 50 mV peak.
     - high
     - gm Rs about 5, pair at 45 uA a side with 0.15 V or more of
       overdrive.
     - preamp_thd at every corner, unmet: the run is dominated by an input
       drift that the pd2nw clamp model produces (doc/notes/preamp-thd.md).
       The DC sweep of G1's third-order coefficient is pending.
   * - 3
     - Diode junction noise at 85 C is missing, and ngspice cannot show it
     - Zero-biased diodes have no shot noise in ngspice, so the noise deck
       would read about 1.8 uV low at ss_hot.
     - high
     - Stacks of two diodes per direction, diode_pd2nw_05v5 with its n-well
       at VSS, and a resistor of 1/g0 across each input's diodes in the
       noise deck.
     - preamp_noise at tt and ss_hot prints vn_uvrms and the junction share
       vn_junction_uvrms on its own, as an estimate.
   * - 4
     - The isolation figure could not be resolved below its own limit
     - Default tolerances and reading at the fall of PH2 give an error of
       several microvolts per reading.
     - high
     - reltol 1e-6, vntol 1e-9, abstol 1e-15, int1 read late in PH1, and a
       floor taken against a quiet run on the toggling run's time grid.
     - isolation prints floor_uv and fails above 3 uV. The bench does not
       finish yet at these tolerances, so this is unmet and listed.
   * - 5
     - The toggling and quiet isolation runs could decide differently
     - One flipped decision reads 0.8 V of difference.
     - medium
     - Both runs in one ngspice process, int1's DAC driven by one fixed
       bench pattern in both, and only the driver's data differs.
     - isolation checks that both runs used the same DAC sequence (unmet
       while the bench does not finish).
   * - 6
     - A DFT of 256 raw bits scatters by +/- 0.2 dB
     - Quantization noise alone moves the bin-1 level by 0.35 dB over start
       states.
     - medium
     - A non-decimating sinc3 of length 16 ahead of the DFT, with its gain
       at 10 kHz divided out.
     - tests/test_converter_post.py: 20 start states spread less than
       0.02 dB, and known errors of 0.5 dB and 6 dB read back.
   * - 7
     - Integrator 2 swings past the OTA's range
     - With Ci2 = 0.5 pF int2 reaches 0.47 V a side.
     - medium
     - Ci2 = 1 pF with Cs2 = 0.25 pF.
     - converter at every corner. The run at 0.86 of full scale that logs
       both integrator peaks is pending. modulator_check (a design deck)
       read int2 peaks of 88 to 115 mV a side at 0.1 V DC input.
   * - 8
     - G1's drain window closes at ff_cold
     - With an lvt pair, or its n-well at its sources, the pair leaves
       saturation at ff_cold with MIC at -50 mV.
     - medium
     - The pair's n-well at VDD, pfet_01v8 without lvt.
     - Pending: the operating-point run printing Vds - Vdsat of each G1
       device at the four corners.
   * - 9
     - The gain spread left little room
     - With gm Rs = 2 the gain moves by up to 0.9 dB over corners.
     - medium
     - gm Rs about 5.
     - preamp_ac at every corner.
   * - 10
     - The SNDR budget had under 0.5 dB of margin
     - The preamp at its row limits and the OTA's sampled noise give
       70.2 dB.
     - medium
     - Preamp held to the plan's own targets, OTA noise in the kT/C term.
     - Pending with the model (model_sndr at ss_hot).
   * - 11
     - The CPU ceilings did not fit 30 minutes
     - One pass came to 36 to 43 minutes on 8 cores.
     - medium
     - Each bench's minutes key is its ceiling.
     - .ci/run prints each bench's run time and the whole CI time (13
       minutes on 8 cores for the CI run of commit c2b7dc8). The
       converter needed RC delays in place of delay-cell chains and looser
       time-step control to fit its 10 minutes
       (doc/notes/converter-run-time.md).
   * - 12
     - The start-up deck was too short
     - The row is read 20 us after a 5 us ramp.
     - low
     - The deck runs 25 us.
     - startup at every corner.
   * - 13
     - Poly resistors and ngspice noise
     - A claim that res_high_po is noiseless in ngspice.
     - low
     - None needed. R1 and Rs share one width.
     - Pending: a unit deck comparing .noise of one res_high_po with
       4kT/R.
   * - 14
     - Power-up charge on MIC outlasts the diodes
     - VDD ramping with both G1 inputs at 0 V pushes charge through the
       pair's gates. The zero-biased diodes take minutes to remove it when
       cold, and the offset at the modulator can exceed full scale.
     - high
     - Long switches in g1 hold both inputs at VSS while INIT is asserted.
       INIT must stay asserted until G1's bias has settled, about 7 us after
       the supply ramp (doc/notes/preamp-g1-settling.md).
     - startup prints preamp_dm_mv, the preamp's differential output after
       INIT is released, held to 30 mV by the project's row
       startup_preamp_offset.
   * - 15
     - The isolation rows are judged only on the schematic
     - A layout that couples DOUT into a Cs1 bottom plate, or an LVS error,
       would pass every isolation row.
     - high
     - A configuration of kind analog for the drawn core, with DRC, LVS and
       the isolation rows on its extracted netlist.
     - Pending with the drawn core.
   * - 16
     - The isolation bench left out the preamp
     - Charge that a DOUT edge leaves on C1 is about half there at the next
       sampling edge, and the isolation rows could pass without it.
     - high
     - The isolation bench drives int1 from the transistor-level preamp with
       its capsule, on the same pads.
     - isolation at every corner, unmet while the bench does not finish.
   * - 17
     - No run measured the preamp's untrimmed offset
     - A 2 uA difference between G1's sinks gives about 112 mV at the
       modulator input and overloads the loop.
     - high
     - A fixed-seed mismatch run of the preamp's operating point.
     - preamp_offset prints offset_mv, held to +/- 30 mV at 3 sigma by the
       project's row preamp_offset.

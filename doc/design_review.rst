Design review findings
======================

The plan of the front end was reviewed before any circuit existed, and a
second reading of the plan added four more cases (14 to 17). The landed first
cut was then read as a design review of its own, which added findings 18 to
26, and a third reading of the model, the decimator and the drawn core added
findings 27 to 42. Findings 43 and later come from the project's own runs. Each finding below gives the failing case, its severity, the fix that the
design carries and the test or run that covers it. A run is named by its bench
and corner in the sign-off configuration, and a design note by its title.
Where a part that would carry a finding is not built yet, the finding is
listed in the pending list under that part.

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
     - ``make loop`` (the loop's difference equation, with its unit tests)
       prints SQNR with and without Cr: 71.3 dB without and 74.6 dB with
       Cr/Ci1 = 2.5e-3, best of -6, -4 and -3 dBFS over 2^15 samples. The
       model bench's noiseless runs (rows model_sqnr_m6, model_sqnr_m4,
       model_sqnr_m3) read 73.3, 74.1 and 73.9 dB at tt and at least 73 dB
       at every corner and level but -6 dBFS at ss_cold (72.7 dB, pending).
       model_sndr is pending (64.9 dB at tt, note "Model SNDR").
   * - 2
     - G1 degenerated to only 2/gm cannot reach -74 dBc
     - A lightly degenerated pair gives -55 to -72 dBc at 50 mV peak.
     - high
     - gm Rs about 5, pair at 45 uA a side with 0.15 V or more of
       overdrive. Not reached yet: G1 runs at gm Rs of about 1.3.
     - preamp_thd at every corner (unmet, -62.7 dBc at tt). g1_linearity
       prints G1's third-order coefficient and HD3 at 50 mV peak, held by
       the project's row g1_third_order (unmet, -71.6 dBc at tt). Three
       trials are recorded in the notes "G1 trial: half the sink
       degeneration", "G1 trial: larger source resistors" and "G1 trial:
       shorter input pair".
   * - 3
     - Diode junction noise at 85 C is missing, and ngspice cannot show it
     - Zero-biased diodes have no shot noise in ngspice, so the noise deck
       would read about 1.8 uV low at ss_hot.
     - high
     - A stack of two diode_pd2nw_05v5 toward VSS on each input, the lower
       with its n-well at VSS, and one diode_pw2nd_05v5 from VSS. A stack in
       that direction cannot be built, because the anode of diode_pw2nd_05v5
       is the substrate (note "Start-up with the diode stacks"). The noise
       deck puts a resistor of 1/g0 of a replica of the clamp across each
       input.
     - preamp_noise at tt and ss_hot prints vn_uvrms and the junction share
       vn_junction_uvrms on its own, as an estimate (6.11 uV of 8.24 uV at
       ss_hot, unmet).
   * - 4
     - The isolation figure could not be resolved below its own limit
     - Default tolerances and reading at the fall of PH2 give an error of
       several microvolts per reading.
     - high
     - int1 read late in PH1, and a floor taken against a quiet run on the
       toggling run's time grid. The tolerances are those the floor needs
       (finding 23).
     - isolation prints floor_uv at every corner and fails above 3 uV, held
       also by the project's row isolation_floor (0.13 to 0.64 uV). The row
       isolation_scale puts a known 30 aC into int1's summing node in the
       floor run and must read 30 +/- 3 uV (30.16 uV at tt). The post
       script's tests read a known 15 uV step as 30 uV.
   * - 5
     - The toggling and quiet isolation runs could decide differently
     - One flipped decision reads 0.8 V of difference.
     - medium
     - All three runs in one ngspice process, int1's DAC driven by one fixed
       bench pattern, and only the driver's data differs.
     - isolation fails where a run's DAC sequence differs from the toggling
       run's (a post-script test plants one). A copy of the tt run with the
       driver held in both runs read 0.00 uV per cycle between them, and
       0.04 uV against the floor run.
   * - 6
     - A DFT of 256 raw bits scatters by +/- 0.2 dB
     - Quantization noise alone moves the bin-1 level by 0.35 dB over start
       states.
     - medium
     - A non-decimating sinc3 of length 16 ahead of the DFT, with its gain
       at 10 kHz divided out.
     - The converter post script's tests: 20 start states spread less than
       0.02 dB, and known errors of 0.5 dB and 6 dB read back.
   * - 7
     - Integrator 2 swings past the OTA's range
     - With Ci2 = 0.5 pF int2 reaches 0.47 V a side.
     - medium
     - Ci2 = 1 pF with Cs2 = 0.25 pF.
     - converter prints int1_peak_mv and int2_peak_mv at every corner. The
       converter at ss_cold at 0.89 of full scale read int2 at 728 mV a side
       at the end of PH2, past the OTA's linear 0.35 V (unmet and pending,
       note "Converter decisions and integrator swing at the corners").
   * - 8
     - G1's drain window closes at ff_cold
     - With an lvt pair, or its n-well at its sources, the pair leaves
       saturation at ff_cold with MIC at -50 mV.
     - medium
     - The pair's n-well at VDD. The first cut keeps an lvt pair, because
       the plain pfet_01v8 pair left no room in its source stack at ss_cold.
     - g1_headroom prints the least Vds - Vdsat over G1's devices with MIC
       50 mV below rest at the four corners, held to 50 mV by the project's
       row g1_headroom (unmet, 49.8 mV at ff_cold on a folding sink, 51.5 mV
       at ss_hot on the pair).
   * - 9
     - The gain spread left little room
     - With gm Rs = 2 the gain moves by up to 0.9 dB over corners.
     - medium
     - gm Rs about 5 (not reached, as for finding 2).
     - preamp_ac at every corner (14.79 to 15.73 dB, met). At the
       crossings outside CI the gain reads 13.29 dB at ff_hot_lv and
       13.94 dB at ss_rc_low (note "Crossings of the specification's
       ranges"), pending with gm Rs.
   * - 10
     - The SNDR budget had under 0.5 dB of margin
     - The preamp at its row limits and the OTA's sampled noise give
       70.2 dB.
     - medium
     - Preamp held to the plan's own targets, OTA noise in the kT/C term.
     - model_sndr at every corner: 54.8 dB at ss_hot and 64.9 dB at tt,
       pending, set by the preamp's distortion, with the first
       integrator's sampled noise at about 28 uV in band against the
       budget's 20 uV (note "Model SNDR").
   * - 11
     - The CPU ceilings did not fit 30 minutes
     - One pass came to 36 to 43 minutes on 8 cores.
     - medium
     - Each bench's cost is held by the count of its accepted time points
       (finding 22).
     - .ci/run prints each bench's run time and the whole CI time.
       The README gives the time of the CI run behind its results table.
   * - 12
     - The start-up deck was too short
     - The row is read 20 us after a 5 us ramp.
     - low
     - The deck runs 25 us.
     - startup at every corner (7.5 to 21.1 mV, met).
   * - 13
     - Poly resistors and ngspice noise
     - A claim that res_high_po is noiseless in ngspice.
     - low
     - None needed. R1 and Rs share one width.
     - res_noise compares .noise of an R1-sized res_high_po with 4kT/R of
       its own value, held to 0.95 to 1.05 by the project's row
       resistor_noise (1.000 at every corner).
   * - 14
     - Power-up charge on MIC outlasts the diodes
     - VDD ramping with both G1 inputs at 0 V pushes charge through the
       pair's gates. The zero-biased diodes take minutes to remove it when
       cold, and the offset at the modulator can exceed full scale.
     - high
     - Long switches in G1 hold both inputs at VSS while INIT is asserted.
       INIT must stay asserted until G1's bias has settled, about 7 us after
       the supply ramp (note "G1 bias settling at power-up").
     - startup prints preamp_dm_mv, the preamp's differential output after
       INIT is released, held to 30 mV by the project's row
       startup_preamp_offset.
   * - 15
     - The isolation rows are judged only on the schematic
     - A layout that couples DOUT into a Cs1 bottom plate, or an LVS error,
       would pass every isolation row.
     - high
     - int1_sc, ota, comparator, clkgen and outdrv are drawn in Magic, each
       with a configuration of kind analog that runs DRC, LVS, extraction
       and one row on the cell alone. The sign-off configuration simulates
       them from their extracted layout.
     - signoff/int1_sc.toml, ota.toml, comparator.toml, clkgen.toml and
       outdrv.toml in CI (DRC clean, LVS matched, each SIGNOFF PASS), and
       isolation at every corner on the extracted core: met at tt and
       ss_hot, charge difference 32.8 uV at ff_cold (unmet), and no figure
       at ss_cold, where DOUT made three edges in one cycle (pending). A
       planted fault that leaves one Ci1 unit off its net is caught by LVS.
   * - 16
     - The isolation bench left out the preamp
     - Charge that a DOUT edge leaves on C1 is about half there at the next
       sampling edge, and the isolation rows could pass without it.
     - high
     - The isolation bench drives int1 from the transistor-level preamp with
       its capsule, on the same pads.
     - isolation at every corner, on the extracted core (see finding 15).
   * - 17
     - No run measured the preamp's untrimmed offset
     - A 2 uA difference between G1's sinks gives about 112 mV at the
       modulator input and overloads the loop.
     - high
     - A fixed-seed mismatch run of the preamp's operating point.
     - preamp_offset prints offset_mv, held to +/- 30 mV at 3 sigma by the
       project's row preamp_offset.
   * - 18
     - The THD miss and the input drift were a kit-model artefact
     - The kit's diode subcircuits give the junction a series resistance of
       600e-12 ohm, whose internal node makes ngspice pump charge into a
       high-impedance anode: 10 to 180 V/s of drift at G1's inputs, and
       -29.7 dBc at tt.
     - high
     - ``rs_int=0`` on every diode instance.
     - preamp_thd prints drift_v_per_s beside thd_dbc, held to +/- 0.046 V/s
       by the project's row preamp_input_drift, the drift that would stay
       under -74 dBc even unfitted (inside at every corner, not yet
       converged at that level, so pending). The note "Preamp input drift"
       has the runs.
   * - 19
     - G1's degeneration is far from the plan, and -62 dBc remains without
       the artefact
     - gm Rs about 1.3 and HD2 from the pair's signal-dependent gate
       capacitance on the capsule divider.
     - high
     - More degeneration loop gain at the noise budget, lower junction
       conductance and a pair sized between flicker noise and input
       capacitance. Three trials did not meet THD and noise together, and
       both rows stay pending with their best figures.
     - preamp_thd and preamp_noise at every corner, g1_linearity and
       g1_headroom, and the three trial notes of finding 2.
   * - 20
     - A1's common-mode loop read as positive feedback, through a second
       path
     - Output CM down pulled the summing nodes and A1's tail node down, so
       the tail lost current and the outputs fell further: a return ratio
       of about -343 at tt.
     - high
     - A cascode on A1's tail with its gate on VCM, so that the tail current
       no longer follows the input common mode (note "A1 common-mode
       loop").
     - stability prints a1_cm_pm_deg at every corner (80.7 to 85.1 deg,
       met). The forced-step check of the note reads a return ratio of
       +791 at tt.
   * - 21
     - The driver delay was not the specification's inverter chain
     - outdrv delayed the clock by a res_high_po into a MIM, which follows
       the poly and MIM corners and can double an edge on bouncing rails.
     - medium
     - Two long-channel inverters between inv_1 and buf_1 (note "Output
       driver delay from long-channel inverters").
     - isolation's edge_delay_ns at every corner (5.15 to 11.61 ns, met),
       with the post script failing on a doubled DOUT edge or flop clock.
       outdrv_check times the driver alone on bouncing rails, held by the
       project's rows outdrv_delay_early (4 ns) and outdrv_delay_late
       (15 ns).
   * - 22
     - Bench time ceilings made CI fail by machine load
     - On a busy 8-core machine converter at tt ran past 10 minutes and CI
       ended SIGNOFF FAIL.
     - high
     - ``minutes`` is a time-out, three times the bench's idle run and at
       most 30. Each transient bench prints its accepted time points.
     - The project's rows startup_cost, isolation_cost, preamp_thd_cost
       comparator_check_cost and
       converter_cost hold each bench's count about a fifth above its
       costliest corner. The converter takes about 25 minutes a corner on a
       quiet machine, so CI runs the sign-off on six cores.
   * - 23
     - The isolation tolerances of the plan could not run the core with the
       preamp
     - At reltol 1e-6 and abstol 1e-15 the bench stopped with "Timestep too
       small" or ran past 8 minutes. The cause was the bench's start: OTA1's
       CMFB node has no DC path and started at VSS, with OTA1's outputs at
       VDD (note "Isolation bench starts with OTA1 at the rail").
     - high
     - A first operating point reads the settled CMFB bias, and the
       transient starts from it. reltol 1e-5, vntol 1e-8 and abstol 1e-13,
       two settle cycles and two measured. At abstol 1e-14 the bench stopped
       at ss_hot in G1's clamp diodes behind the MIC pad (note "Isolation
       bench stopped at ss_hot behind the MIC pad").
     - isolation at every corner and 4 mismatch samples. On the schematic
       all were met (floor at most 0.94 uV), and halving reltol moved the
       charge difference by at most 0.70 uV, under a tenth of its window.
       On the extracted core the floor reads at most 0.46 uV where the
       bench gave a figure (see finding 15). At ss_cold the pad's ring on
       DOUT's slow edge crossed the middle three times; the post script now
       counts an edge across a band of 5% of the supply, and ss_cold reads
       a charge difference of 2.0 uV (note "Isolation on the extracted
       core").
   * - 24
     - The schematics were not drawings
     - Each leaf placed its devices on a grid joined only by net labels.
     - medium
     - Each leaf drawn as a circuit, with size reasons beside the devices.
     - Every leaf is drawn as a circuit. clkgen's redrawn schematic was
       compared with its old netlist by netgen. The datasheet's block
       figures are pending.
   * - 25
     - The converter's figure moved with its time-step control
     - err_db at tt read -0.19 dB at reltol 2e-3 and trtol 15, and +0.13 dB
       at ngspice's defaults.
     - high
     - Tolerances chosen by a convergence check.
     - The converter runs at reltol 1e-3 with Gear integration. Halving it
       at tt on the extracted core moved err_db from -0.0226 to -0.0222 dB
       and left the wrong decisions at 0 (note "Converter tolerances").
       converter prints mic_mvpp at every corner, and lag_cycles, held to 0
       to 4 cycles by the project's row converter_lag.
   * - 26
     - The comparator decided against the sign of int2 in a quarter of the
       cycles
     - The StrongARM's tail pulled its inner nodes to VSS within 2 ns, so
       regeneration started from about 10 mV.
     - high
     - A double-tail latch: an input pair in weak inversion on a starved
       tail integrates before a separate latch stage releases, and gates on
       CMP feed the SR latch (note "Comparator decisions against the sign of
       int2").
     - comparator_check on bouncing rails at every corner: no wrong
       decision of 20, and 1 mV decided in 2.2 to 4.1 ns, held by the
       project's rows comparator_decisions and comparator_decide. converter
       prints wrong_decisions and the fitted loop coefficients, held by
       converter_decisions and five coefficient rows (int1_resonator_gain
       unmet: the converter's fit cannot resolve it to its window, and Cr is
       now a T-network of Ci1's unit, which int1_sc's bench int1_resonator
       reads at -2.480e-3 to -2.484e-3 at the four corners, note "Cr against
       Ci1 over the corners"). The remaining wrong decisions in the converter were latches
       flipped inside single trapezoidal steps; with Gear integration and
       the comparator's halves mirrored the converter reads 0 at tt (note
       "Comparator decisions against the sign of int2", section on latch
       flips), and at reltol 5e-4, where halving reltol again changes no
       decision at any corner, 0 at every corner (note "Latches flipped by
       long time steps in the converter run", section on the convergence
       check). ``make long`` runs 4400 cycles for the SNDR of a long record;
       it has not finished a run (finding 42).
   * - 27
     - The noise budget did not close at 70 dB, and the preamp rows at their
       limits cannot carry the model row
     - The loop's own ceiling is 73.6 dB at -4 dBFS, and the plan's lines
       (4.1 uV, 20 uV, -76 dBc) summed to 69.8 dB. The model at its tt
       parameters read 64.8 dB as landed and 68.8 dB with the preamp at its
       row limits. At ss_hot the distortion came first (47.6 dB).
     - high
     - The budget now closes at 71 dB: preamp 4.0 uV at ss_hot, first
       integrator 18 uV, THD -80 dBc at 100 mVpp, and int2's DAC on a
       capacitor of 1.1 Cs2 beside Cs2.
     - The model bench prints each source's in-band share at the peak
       level (model.share_quantization_uv, share_preamp_uv, share_int1_uv,
       share_distortion_uv, share_rest_uv; note "Model noise shares") and
       model_sndr at every corner, which stays pending with its best figure
       and shares. ``make loop`` compares int2's DAC at 1.0 and 1.1 Cs2
       (note "Second integrator's DAC capacitor").
   * - 28
     - G1's folding node followed a fixed NCAS, so the pair left its window
       at ss_hot while tt wasted 0.24 V
     - Operating points of G1 at rest: the pair 242 mV above Vdsat at tt
       and 110 mV at ss_hot (about 50 mV at the -50 mV peak, HD2 -43 dBc);
       gm Rs with gmbs about 2.5.
     - high
     - The folding node follows a divider of the pair's tail node and a
       replica cascode sets NCAS; the pair's wells sit on VCM, which adds
       body effect at the hot corners; Rs and RD are sized from the window
       equations (notes "G1 in its operating window" and "G1 rework:
       attempts").
     - g1_headroom (met at every corner, 55.5 mV at ss_hot), g1_third_order
       and preamp_thd at every corner (both pending), and the crossings run
       outside CI (ff_hot_lv still leaves saturation, pending under
       crossings).
   * - 29
     - The first integrator's sampled noise was over budget, and most of it
       was OTA1's, not kT/C
     - The model's extraction read 28 uV in band at every corner, of which
       kT/C of Cs1 = 1 pF at 85 C is about 17.5 uV.
     - high
     - OTA1's sinks are degenerated by res_high_po and half its current
       runs in the input pair; Cs1 is 2 pF and Ci1 4 pF, with Cr scaled to
       keep Cr/Ci1 at 2.5e-3 (note on the first integrator's sampled
       noise).
     - The model bench prints int1_noise_uv and share_int1_uv at every
       corner: 10.9 to 14.3 uV in band on the extracted cells, against the
       18 uV line. The int1_settle design deck checks settling to 0.1% in
       PH2 at every corner.
   * - 30
     - The supply reached both preamp inputs through the pair's n-well,
       unequally
     - An AC run read 0.19 V/V on MIC and 0.24 V/V on REF, and the model's
       psr_db 10.4 dB.
     - high
     - G1's pair wells sit on VCM, a reference that is quiet and fixed
       across supply corners and stays above the sources.
     - preamp_ac prints the transfer from the VDD pad to MIC and to REF at
       217 Hz, held by the project's rows preamp_supply_path_mic and
       preamp_supply_path_ref (-40 dB at most); -63.3 and -73.0 dB at tt.
       The model's psr_db (stretch row) reads 52.3 dB at tt.
   * - 31
     - The junction share had a floor at 85 C that the plan put too low,
       and the INIT switch was missing from the noise deck's clamp copy
     - About 40 pS for a minimum diode_pd2nw_05v5 and 21 pS for a
       diode_pw2nd_05v5 at 85 C; stacks of three each way leave 2.9 uV on
       MIC and 3.7 uV on REF with 5 pF.
     - medium
     - Stacks of six minimum diodes each way, REF's MIM at 30 pF, and
       the INIT switches' drain junctions and channels in the noise deck's
       copy of each input.
     - preamp_noise prints the junction share of MIC and REF apart, marked
       as an estimate: 2.81 and 0.85 uV at ss_hot. The INIT switch on MIC
       sets the floor (pending item g1_budget_lines).
   * - 32
     - The isolation miss at ff_cold comes from inside the drawn core, where
       the driver's flop is clocked at the end of the transfer
     - Copies of isolation at ff_cold: 35.9 uV with every core cell
       extracted, 12.3 uV with all schematic; int1's difference steps by
       -18.4 uV at the PH2-to-PH1 transition only in cycles where the
       driver's flop holds different data in the two runs.
     - high
     - The driver's flop is clocked by a short low pulse (an or2 of two
       taps of its delay chain) that ends just after the sampling edge, so
       it does nothing at the PH2-to-PH1 transition. A copy of the
       isolation deck with int1's nodes saved showed that the flop's second
       edge carried only about 1.7 uV of the step: the rest came from the
       DAC gates and PH2B switching with PH2's fall on rails whose bounce
       depends on DOUT's level. clkgen now drives PH2B and the DAC gates
       from a delayed copy of the late phase 2, so int1's summing switches
       open first (note "Sampling isolation at ff_cold: trace and mends").
     - isolation at ff_cold and tt on the extracted core (charge difference
       26.07 to 5.49 uV at ff_cold, 16.53 to 3.02 uV at tt, from the note's
       runs), and the four isolation rows at every corner in CI.
   * - 33
     - The stretch row was shown as met at 10 dB
     - The README's table marked supply_rejection met at 10.36 dB against
       60 dB, because signoff gates nothing on a stretch row.
     - medium
     - The results table compares each figure with its row's bounds and
       shows a stretch row below its limit as "not met (stretch)"; the
       pending list carries it under the key supply_rejection_stretch with
       its best figure.
     - tests/test_results_table.py (a stretch row below and above its
       limit, a row missed at one corner in both orders).
   * - 34
     - The README contradicted its own table
     - It said the decimator was not built and the model came after the
       run whose table shows both, and gave CI's time as 29 and 60 minutes.
     - low
     - The README's results section is rewritten for one CI run, which it
       names, and every sentence about a run names it.
     - Reading the README against the run it names.
   * - 35
     - The converter's input was 96.5 mVpp on MIC, not 100
     - converter at tt read mic_mvpp 96.52, because the source amplitude
       was set with the MIC pad that this deck leaves out.
     - low
     - The source is set for 100 mVpp on MIC at tt from an AC run of the
       capsule into the reworked G1 (0.2786 of the source at 10 kHz).
     - converter.mic_mvpp, printed at every corner.
   * - 36
     - The converter's time-out was its cap, and the run came near it
     - Clean-clone CI: the converter's longest run took 26.6 minutes
       against its 30-minute time-out.
     - medium
     - The configuration's top-level patience scales every time-out. It was
       3, which gave the converter, then 32 minutes at tt with one to four
       other simulations beside it, 90 minutes; with reltol halved for its
       decisions the converter runs about 50 minutes beside the other
       benches, and the patience is 4 (120 minutes). Every other bench's
       minutes key is at least three times its run divided by the patience;
       the cost stays held by converter_cost.
     - CI's table of bench times, which now reads command benches too
       (tests/test_bench_times.py).
   * - 37
     - Doubling Cs1 alone does not give 16 uV
     - 28 uV / sqrt(2) = 19.8 uV; 16 uV needs about 3 pF.
     - high
     - The budget carries 18 uV, reached by OTA1's own noise first and then
       Cs1 = 2 pF.
     - As finding 29.
   * - 38
     - A junction share of 2.2 uV is out of reach
     - Stacks of three each way and a 5 pF REF give 4.7 uV for both inputs.
     - high
     - 2.6 uV in the budget, with REF near 30 pF and stacks of three or
       more.
     - As finding 31.
   * - 39
     - Biasing from the pair's source adds no sink headroom at ss_hot, and
       flicker is a large part of the amplifier share
     - ngspice's noise contributions at ss_hot split 5.7 uV into the sink
       transistors 24%, RD 20%, Rs 12%, the pair 10%, the PMOS loads 9%, A1
       9%, the cascodes 7%, bias 6% and R1 3%, about 38% flicker.
     - high
     - The amplifier line is 3.0 uV, sized first against RD and the sinks;
       flicker is taken down with W L at the same W/L, A1's first stage at
       four times its area.
     - preamp_noise's contributions by device group at tt and ss_hot,
       recorded in the note "G1 in its operating window": RD 29%, sinks 19%,
       Rs 18%, pair 8%, loads 9%, A1 6% at ss_hot. The amplifier share reads
       4.03 uV at ss_hot against the 3.0 uV line (pending item
       g1_budget_lines).
   * - 40
     - A larger Cs1 lowers A1's phase margin at ff_cold
     - A1's 61.6 degrees at ff_cold were taken with Cs1 = 1 pF; 2 pF adds
       about 1 pF to its output.
     - high
     - A1's Miller capacitor is 3.7 pF with a 4.4 kohm zero resistor and
       48 um output devices, with no added current (finding 43).
     - a1_pm and a1_cm_pm in stability at every corner, with the redrawn
       int1_sc as the load.
   * - 41
     - The power lines did not add up
     - One ota leaf serves both integrators, so 110 and 30 uA could not
       both come from it.
     - medium
     - OTA2's smaller current comes from a smaller IB_OTA2 on the same
       leaf; the lines sum to 530 uA.
     - supply_current at tt.
   * - 42
     - The transistor record reads 13 dB below the model, from a slow drift
       that no row sees
     - A 2450-cycle copy of converter_long at tt read 49.2 dB against 60.1
       to 64.3 dB for the model on the same stimulus, with the first bin
       near -50 dBc from any start.
     - high
     - Not made yet. G1's clamps are now stacks of six minimum diodes each
       way, so the unequal stacks that could rectify the die's bounce are
       gone. The long run now takes 4400 cycles, so that its record starts
       108 us after INIT's release, saves MIC and the preamp's outputs, and
       its post fits their drift over the record; ``make long`` also runs
       the model on the same stimulus over eight noise seeds (71.19 dB,
       64.92 to 74.72, on commit 4775419). The transistor record needs
       about six hours at tt at about 770 accepted points a cycle. Three
       starts ended before a record of 2048 bits: on commit 66f2e89 after
       70 minutes, on 09eed91 by a restart of the machine after its
       1600-cycle checkpoint, and on a4c6179 after its 400-cycle
       checkpoint (note "Long transistor record", section The transistor
       record). The note "Where the converter's time points go" profiles
       that cost. The converter's
       own 100 us record at tt, read by the same drift fit, has MIC
       drifting by -0.97 V/s, and -0.31 V/s with reltol halved, so that
       figure is not converged.
     - model_long (``make long``, run) and converter_long (not run), listed
       in the pending list as converter_long; tests of the drift fit and
       the band from bin 2 in tests/test_converter_long_post.py.
   * - 43
     - A1's margin was read by a voltage injection alone
     - Both injections read 49.6 degrees at ff_cold and 43.4 at ff, 1.98 V,
       85 C.
     - high
     - Both injections, both phases; Cc 3.7 pF, Rz 4.4 kohm, M5 48 um.
     - a1_pm, a1_pm_crossings.
   * - 44
     - The preamp's gain falls under 14 dB with fast transistors at 85 C
     - 13.66 dB at 1.62 V and 13.63 dB at 1.98 V.
     - medium
     - None kept: three recorded G1 designs missed or worsened preamp_thd.
     - preamp_gain_fast_hot, pending.

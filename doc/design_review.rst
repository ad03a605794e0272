Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand with device figures from the kit's model files and ran no simulation.
Every fix below is part of the design as built. The last column names the test or run that covers the
case, and the result of that run is recorded in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sense window was 10 % of the tested step. With the outputs shorted in phi1 every tested phi2
       stepped 0 to +Vref, the boundary code ended with 0.5 % FS left and the -Vref cycles could never pass.
     - Serious
     - A tested cycle presets the outputs to -Vref and samples +Vref, so phi2 makes the full 0.8 V step and
       the 5 % FS shift is 5 % of it. The mirrored cycle presets +Vref and steps to -Vref.
     - search bench and the residue rows at every corner. The run that prints the end-of-phi2 error of the
       boundary and margin codes is not built yet.
   * - Offsets moved the pass point in the helpful direction, so a slow code could pass and miss 0.4 % FS.
     - Serious
     - Both polarities are tested with the sense inputs swapped, so a static amplifier offset only narrows
       the window. The sense offset is held to 2 mV sigma at the residue by device size.
     - residue_40m_mismatch and residue_2m5_mismatch (10 seeds), ``make sense-offset`` (30 seeds, 1.51 mV
       sigma at tt)
   * - The telescopic stack did not fit 1.08 V. A0 collapsed at the full-scale residue that calibration
       measures.
     - Serious
     - Vdsat at most 75 mV with 35 mV of margin on every device at outputs of 0.40 V and 0.80 V, a one-device
       tail, and A0 of 63 dB shown at both output extremes.
     - ``make ota-gain`` at ss_cold and ss_hot, and the residue rows at those corners
   * - The sub-ADC decided on a node that the Cf flip had moved, so the thresholds acted near +-0.22 V.
     - Serious
     - The comparators strobe just after phi1e falls, while the input switches still hold the bottom plates
       at the input, and D is ready when phi2 starts. The step sequence has a ramp over +-1.1 Vref.
     - function_tt and function, whose count includes every decision that would put the residue beyond
       +-Vref
   * - The common-mode loop was open in phi1, so every phi2 began with the cascodes in triode.
     - Serious
     - The CMFB sense capacitors stay on the outputs in both phases and separate refresh capacitors are
       swapped in. Phi1 shorts the outputs to vcm.
     - pm_cm at every corner, and the stage bench's common mode at the start of phi2
       (phi2_start_cm_low_v, phi2_start_cm_high_v)
   * - The converting code was never tested, and settling need not improve with the code at ss_hot.
     - Serious
     - The fifth test verifies min(L + 1, 15). If it fails and L passed, L is latched. If nothing passed, done
       stays low.
     - the controller bench (pass maps with a hole above and below L) and the search row
   * - Mid-rail switches did not conduct at 1.08 V, and the Cf flip switch put a pole near the loop's unity
       gain.
     - Serious
     - Constant-Vgs bootstrapped gates on the input, Cf sampling, output-short, sub-DAC and CMFB refresh
       switches. The top-plate, flip and CMFB swap switches are boosted from vcm, because a bootstrap draws
       charge from its input terminal. The presets, with a whole tick to settle, are plain devices.
     - ``make switch-ron`` at ss_cold, and pm_diff with the flip switch in the loop
   * - The tail DAC had no margin code at ss_hot (C_Leff about 440 fF).
     - Serious
     - The tail spans 16 uA to 256 uA in the 10-bit mode and 1 uA to 16 uA in the monitor mode.
     - the search bench, which prints the found code at every corner, and the residue rows at ss_hot
   * - CI time was under-counted (about 30 stage-run equivalents).
     - Serious
     - Every heavy transient saves only the measured nodes and ties its time step to the tick. The search
       row runs the 10-bit mode only.
     - the bench run times recorded in the README from the CI run
   * - The feedthrough rows are met even without the cross dummies, so they do not show the technique.
     - Minor
     - The datasheet compares the core with and without the dummies. Input lines are kept off the summing
       nodes in the layout. No planted fault relies on the dummies.
     - feedthrough_10b and feedthrough_8b. The comparison with and without the dummies is not built yet.

Second review of the changed plan
---------------------------------

The first landing showed three faults that changed the plan: the benches changed the input at the sampling
instant and no pin fixed the phase, the sub-DAC took the previous decision before the comparators had decided,
and the single-ended sense path turned common-mode movement into threshold error. The changed plan was
reviewed by reading, with the cases below. A second review of the original plan added two cases of its own.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Nothing fixed the sampling phase between this stage and its neighbours. A stage that left pd two ticks
       off its neighbour sampled the neighbour's reset to vcm on every cycle, and every row still passed
       because the benches place their sources and next-stage replicas by hand.
     - Serious
     - A sync input loads tick 0 through the same two registers as the pd release, and the datasheet states
       the tick at which d changes. Every bench asserts sync once with the pd release and times its source and
       next-stage replica from it.
     - the controller bench (sync on each tick of a tested period, after done, and two controllers with syncs
       two ticks apart), function_tt and function
   * - One sync edge put neighbouring stages in the same phase, so a next stage of this design sampled 0 V
       every period.
     - Serious
     - The converter drives the syncs of neighbouring stages two ticks apart.
     - the controller bench's case with two controllers, which counts the ticks on which both are in phi1
   * - Nothing said what sync does during pd, calibration or after done. A sync on tick 2 of a tested cycle
       skipped its strobe, and a phase move after done left one period with a one-tick phi2.
     - Serious
     - sync is ignored while pd is high, a sync on tick 0 changes nothing, and a sync that moves the phase drops
       done and restarts the calibration, whose 64 clocks count from it.
     - the controller bench's cases with sync on each tick of a tested period and after done
   * - An autozeroed sense could measure from the preset against a static shift, so the threshold tripped
       45 % into the step and code 3 passed at tt.
     - Serious
     - The shift is a reference step on the threshold capacitors at the end of the autozero, so the comparison
       is of the change since the preset (0.76 V of the 0.8 V step).
     - ``make sense-threshold``, and the sweep, in which code 0 must fail at every corner in the 10-bit mode
   * - The preamplifier's lag moved the threshold further than its common-mode budget (56 mV read for 40 mV
       left at a 0.4 ns time constant).
     - Serious
     - The preamplifier's time constant is at most 0.13 ns at ss_hot, and it draws current only through a
       tested period.
     - ``make sense-threshold`` with a ramp of the residue's slope through the threshold at the strobe
   * - Ordinary OTA offset could leave no passing code at ss_hot, since a code must pass in both polarities
       and 9 mV at the input costs 20 mV of the 40 mV window.
     - Serious
     - The 3 sigma limit on the OTA's input offset is 9 mV, which covers the input pair's Pelgrom figure
       (1.9 mV sigma from the kit's 3.9 mV um per device on 64 um by 0.13 um) and the loads' share
       (0.45 mV) with room to spare. Code 14 must pass at ss_hot with that offset forced in either polarity,
       so that the margin code is at most 15. It does, and code 15 passes too.
     - project row ota_offset_ss_hot: the short stage deck at ss_hot with 9 mV in series with one input
       device, each polarity (measure/offset_bench.py)
   * - A deadline on the sub-DAC's wait would break d when the latch resolves after it.
     - Minor
     - No deadline. The latches alone select the sub-DAC and d.
     - ``make subdac-wait`` at tt and ss_cold
   * - The residue read instant must be where a real next stage fixes its charge.
     - Minor
     - The benches' next-stage replica opens its switches 0.15 ns after the clk4x edge that ends tick 3.
     - the stage bench's residue rows

Review of the first landing
---------------------------

The first landing's CI run converted in neither mode. Its netlists, benches, figures and waveforms were read,
and the repairs below come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sampling instant was not tied to the bench. The input changed at the clk4x edge where phi1e falls
       and the comparators strobe, while the input switches stayed closed about 0.2 ns longer, so the bottom
       plates moved towards the next input during the decision.
     - Serious
     - The sync input above. The stage bench's source behaves as stage 2's output does: it settles from the
       start of tick 0, holds until 1 ns after the edge that starts tick 2 and is reset to vcm in phi2.
     - function_tt and function
   * - The search row passed on nothing: search_error_codes was 0 when neither the search nor the sweep found
       a passing code.
     - Serious
     - The search bench gives no figure when the sweep finds no passing code or the search never ends.
     - test_search_compare_when_nothing_passes, and the search row
   * - The feedthrough copies shared their references, so copy A's disturbance on them also reached copy B and
       cancelled in the difference. Both copies ran at code 15 only.
     - Serious
     - Each copy has its own 20 ohm reference network, and each run converts at the top code and then at
       code 0, the figure being the worse of the two. The comparison with and without the cross dummies is
       a make target. The schematic gives -137.1 dBFS with them and -136.9 dBFS without at tt, so at the
       converter's output their share is below what the bench resolves.
     - feedthrough_10b and feedthrough_8b, ``make feedthrough-dummies``
   * - A0 was shown at a common mode that the stage does not have.
     - Serious
     - A0 is shown at both code ends with the output common mode at either edge of its 25 mV budget.
     - ``make ota-gain-cm`` at every corner
   * - The calibration time read as a figure where done never rose (the bound of the run), so a shorter record
       would have passed the row.
     - Serious
     - The stage bench gives no calibration time for a mode that did not calibrate.
     - test_stage_figures_when_done_never_rises
   * - The common-mode loop did not hold through phi2 or a code change. A code step moved the load gates'
       balance point by tens of mV, the sense capacitors carried the whole move to the outputs, and each
       refresh removed a fifth of it a period, so the step at code 7 reached +0.18 V instead of +0.40 V. The
       bias also came up late and overshot by a factor of 3, which dropped the common mode to 0.1 V.
     - Serious
     - The refresh capacitors are gone. One 37.5 fF sense capacitor a side has its bottom plate at vbpl in
       phi1 and on vcmfb in phi2, and vcmfb floats in phi1, so the load gates hold the balance point and the
       steady phi2 error is the replica offset. The bias switches the monitor units off the mirror in the
       10-bit mode, feeds its PMOS reference from four units, and lifts vcmi while it is below 0.3 V.
     - ``make cm-code-step`` (code steps 15 to 0 and 0 to 15 at tt, ss_hot and ff_cold), the stage bench's
       tested_cm_error_40m_mv and tested_cm_error_2m5_mv, and pm_cm
   * - The sub-DAC did not wait for the decision. Each comparator's latch kept the previous decision through
       phi1 and the sub-DAC took it about 8 gate delays after the strobe, pushing the regenerating comparator
       towards the old D.
     - Serious
     - The latches are cleared while phi1e is high, and each comparator gives a decided flag. A conversion's
       sub-DAC switch turns on only once both have decided, with no deadline, from the same latches that the
       logic reads as d.
     - ``make subdac-wait`` at tt and ss_cold (one switch per phi2, matching d), function_tt and function
   * - The input switches opened 41 ps after the sub-ADC strobe, so the bottom plates floated during
       regeneration and an input of 110 mV was read as 59 mV.
     - Serious
     - phi1 of the input switches ends only once both comparators have decided, and phi2 follows it.
     - the short stage deck's conversions near both thresholds, function_tt and function
   * - The gain-boost loops' stability was not shown. A booster doublet below the main loop's bandwidth
       would leave a slow tail that the mid-phi2 sense cannot see.
     - Serious
     - A command bench breaks each booster loop at its cascode gate in a probe copy of the netlist's OTA,
       with the main loop closed, and prints every margin (project row booster_pm, at least 60 degrees).
       The mirror's sense node had its pole at the NMOS loop's crossing, so the margins were 35 to 61
       degrees. The mirrors are now half as wide and each NMOS cascode gate carries 200 fF, which gives
       61.1 degrees or more. The short stage deck prints the residue error at mid-phi2 and at the end of
       phi2 around the boundary and margin codes, where a tail shows as a difference between the two. Each
       loop deck starts from a seed that the bench solves in the same run, the closed cell with the servo
       nodes held, and a deck whose point comes from ngspice's transient fallback fails the bench.
     - booster_pm at every corner, ``make booster-pm``, ``make settling-codes``
   * - The sense path was single-ended up to its latch, so a +50 mV common-mode move during the step moved
       its threshold by 50 mV at tt, and at ss every step passed.
     - Serious
     - The sense is now differential (two stages with tails, offsets stored after each, drawing current only
       in a tested period) and holds its threshold within 2.7 mV in its block bench. Its reset ends two gates
       after ph1, before the next stage's sampling share reaches the preset outputs.
     - ``make sense-threshold``, ``make sense-preamp``, function and function_tt
   * - CI was headed past its time: a converting stage run took 1117 s alone, and the whole run about 30
       stage-run equivalents.
     - Serious
     - The samples start one period after a passing calibration, the step sequence keeps one over-range
       case and two function points in place of the ramp, the feedthrough records are 10 periods of wake
       and 8 samples at each of two codes, and the sweep stops at the search result's margin code. The decks
       with the logic stay at the truncation tolerance of 1 that ngspice gives XSPICE decks: the analog
       default of 7 took 43 % off a stage run but moved the monitor-mode residue by up to 0.8 mV, and 3 took
       36 % off and moved it by 0.34 mV at ff 1.32 V 0 C, through the race of the top-plate release with the
       comparator strobe. A raise
       of the analog decks' tolerance to 20 stopped two feedthrough runs and was taken back. The whole run
       stays over the 60 minutes aimed at.
     - the bench run times in the README
   * - The core was not drawn.
     - Serious
     - layout/core.py draws the core and the bootstrap from the kit's PCells. Both are DRC and LVS clean,
       and the core alone holds 76.3 degrees or more on its extracted netlist (pm_diff_core). The stage on
       the extracted core misses the phi2 common mode at tt and ff 1.32 V 0 C and fails at ss 1.08 V 0 C,
       and each stage run takes 1.5 times as long, so the stage rows still run on the schematic and the item
       stays open. vcmfb and the CMFB's plates now run between vss tracks, which brings the short deck's
       tested common mode within 25 mV at tt.
     - signoff/core.toml (drc, lvs, pex, pm_diff_core, bootstrap_ron), the planted fault spine_via_layer

Design review
=============

The plan was reviewed before any circuit was built, by reviewers who had only the requirements
and the plan and who worked each case by hand from the kit's model cards. A second reading of the
plan added one case on the common-mode loop, and the change that mends it (a degenerated CMFB
pair) was reviewed again on its own. Each row gives the failing case, its severity, the fix as
built and the run that covers it. The rows of the specification are named by their row names in
signoff/lesta.limits.toml; cm_crossover and startup_mismatch are the project's own rows in
signoff/lesta.toml. Node voltages in the fix column come from operating points of
circuits/lesta.spice with the common fixture at the locked corners, made with scratch decks that
are not kept. Row figures are from the sign-off runs that were current when each row was
written (the README names the latest), except those marked as the first cut's, which come from
the first whole run of signoff/lesta.toml on the schematic (2026-12-25, before the drawn core).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - The standard pfet_01v8 pair (\|Vt\| about 1.0 V) leaves its tail no headroom at ss_cold with
       0.58 V at the OTA inputs, and an lvt pair at Vov 0.15 V with a 0.2 V tail still falls
       short there.
     - serious
     - pfet_01v8_lvt pair at L = 1 um, 400 um a side. The first cut's tail ran at 0.7 uA/um,
       Vdsat about 0.14 V, and kept 0.29 V at ss_cold. The tail is now eight 200/2 units at
       0.27 uA/um (436 uA).
     - Rows gain, bandwidth, hd3 and function at ss_cold.
   * - R2
     - At vcm_in 0.45 V the pair drain, set by the stage-2 Vgs, leaves the pair in triode at the
       fast hot corners when stage 2 uses the standard NMOS.
     - serious
     - nfet_01v8_lvt common-source devices. The first cut's 80 um a side at 400 uA gave Vgs2 of
       0.57 V at ff_hot and 0.30 V of Vsd on the pair. Stage 2 became 320 um a side at 300 uA
       (F1), and is now 480 um of 30/0.6 units a side at 400 uA (X2).
     - Rows gain, hd3 and function at ff_hot.
   * - R3
     - No locked corner reaches the worst lvt PMOS corners (sf cold, fs hot).
     - serious
     - Ten crossing corners in signoff/lesta_crossings.toml, run by CI: sf -40 C and fs 85 C at
       1.62 V and the input extremes, both supply ends, passives against transistors, and the
       bias current at 8 and 12 uA.
     - Every row of signoff/lesta_crossings.toml.
   * - R4
     - The HD3 budget divided the output-stage distortion by the loop gain at the fundamental
       rather than at 3 MHz, where it is only 11 to 13 dB.
     - serious
     - The hd3 bench also measures the OTA's open-loop HD3 at 400 mVpp (hd3_open_dbc), budgeted
       at -50 dBc or better at ss_hot.
     - Row hd3 at ss_hot, and the extra figure hd3_open_dbc at every corner.
   * - R5
     - A tail at Vsd 0.2 V mirrored from a diode near 1 V loses 7 to 10 uA at ss_cold, which the
       CM loop turns into 29 to 42 mV of output common-mode error.
     - serious
     - A replica of stage 1 in the bias block. Its two branches, each with its own tail (now
       three tail units toward the load diodes, with the replica pair gated by the summing
       nodes, F3 and F7), set the fixed loads and the CMFB tails, so the currents that meet at
       the stage-1 nodes all follow the tail. Every copy is a repeated unit instance.
     - Row startup at every corner.
   * - R6
     - The sense resistors inside the core leave no place for the loop bench to break the CM
       loop.
     - serious
     - Core pins sensp and sensn, tied to the outputs in lesta.spice. The loop bench places its
       probes between the core outputs and the joined sense, Rf and load nets.
     - Rows pm_dm and pm_cm, pm_cm at ff_cold in particular.
   * - R7
     - Flicker-sized loads put about 1.4 pF on vcmfb, and a 30 uA diode makes a pole at the CM
       crossover.
     - serious
     - The CMFB pair's vocm-side current is copied 1:3 into a six-unit diode (84 uA in the
       first cut, 66 uA now). The controlled loads copy it 1:2.
     - Row pm_cm at ff_cold.
   * - M1
     - The DC current into the mixer is 28 to 48 uA a side, not 36 to 41 uA.
     - minor
     - The first cut's stage 2 ran 400 uA a side, so the common-source devices kept about
       350 uA at ff. It ran 300 uA a side after F1 and runs 400 uA again since X2, in wider
       units; the rows hold at both ff corners.
     - Rows idd and function at ff_cold and ff_hot.
   * - M2
     - The CMFB NMOS pair leaves 25 to 35 mV of tail margin at ss_cold.
     - minor
     - nfet_01v8_lvt CMFB pair. In the first cut its split tails, long units at 0.9 uA/um, sat
       at 0.19 V at ss_cold. They now run 11 uA a unit (0.71 uA/um).
     - Row startup at ss_cold.
   * - M3
     - The loads' flicker share is about twice as large cold as hot, so sizing at ss_hot alone
       misses it.
     - minor
     - Loads at L = 4 um in the first cut, L = 8 um now (F2). The noise bench prints the flicker
       corner (flicker_corner_khz) at every corner: 25 to 50 kHz.
     - Row noise at every corner, and the extra figure flicker_corner_khz.
   * - M4
     - At a phase margin near 80 degrees the -3 dB point is 1.2 fc, not 1.4 fc.
     - minor
     - Cc of 1.6 pF. With gm1 of 1.6 mS at ss_hot the first cut's bandwidth was 14.5 MHz there,
       and with the planned 1.9 pF 11.8 MHz (doc/failures.rst). With the pair at 436 uA it is
       24.2 MHz.
     - Row bandwidth at ss_hot.
   * - C1
     - The CMFB pair cannot give a 12 MHz CM crossover within its headroom. Undegenerated, with
       about 0.1 V of overdrive, it crosses near 26 MHz and leaves about 40 degrees.
     - serious
     - Split CMFB tails with a res_high_po between the pair's sources, first 10 kohm and now
       7.5 kohm (finding F6). A run with the sources joined (and the earlier 1.9 pF Cc) crossed
       at 13 to 23 MHz with 33 to 45 degrees at the five corners.
     - Rows pm_cm and cm_crossover at every corner.

Findings on the degenerated CMFB pair
-------------------------------------

The change of finding C1 was reviewed against the specification and the changed plan alone, with
small ngspice runs of the CMFB block at sizes the reviewer assumed. The figures in the fix column
come from the circuits as built: operating points and the startup bench at the five locked corners,
and scratch runs at the fs 85 C and sf -40 C crossings (1.62 V).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - Split tails on the loads' vbn run at Vov 0.3 V, so their Vdsat (0.25 to 0.38 V) exceeds the
       0.24 to 0.29 V at the tail node. They lose 1 to 3.5 uA, which Rdeg turns into -24 to -59 mV
       of static output common-mode error.
     - serious
     - Not in the built circuit. The split tails copy their own diode (vbc) at 0.9 uA/um, fed by a
       replica branch, and the diode is 7% narrower to make up for their lower Vds. The static
       error was 3.3 to 8.3 mV at the locked corners. Operating points at the crossings gave
       -16.5 mV at fs 85 C and +7.5 mV at sf -40 C. With the present bias block the crossings
       give 2.6 mV and 2.8 mV on the extracted core.
     - Row startup at every corner.
   * - V2
     - The Gm estimate leaves out the pair's body effect and the tails' output conductance, so the
       CM loop crosses at 8 to 10 MHz rather than 12.7 MHz.
     - minor
     - Accepted. With Rdeg = 10 kohm and Cc = 1.6 pF the first cut's loop bench gave a CM
       crossover of 5.2 to 10.8 MHz and 62.5 to 72.3 degrees. Rdeg is now 7.5 kohm (F6), and
       the extracted core crosses at 5.9 to 10.4 MHz with 52.8 to 62.2 degrees.
     - Rows pm_cm and cm_crossover.
   * - V3
     - Every ratio mismatch in the chain from the tail to the controlled loads is referred to the
       output common mode through 1/gmloop, about 10 kohm. Over 15 seeds at tt the reviewer found
       a sigma of 10.5 mV.
     - minor
     - Mended (finding F3). The first cut gave a sigma of 15 mV and a worst sample of 68 mV over
       30 samples at tt. L = 2 tail units with a three-unit replica, the replica pair's gates on
       the summing nodes and a 7.5 kohm degeneration bring it within the row.
     - Row startup_mismatch.
   * - V4
     - With pfet_01v8 CMFB diodes the pair's drains sit at 0.25 V at ss_cold and the pair is in
       triode.
     - minor
     - pfet_01v8_lvt diodes and mirror. In the first cut the pair's drains sat at 0.42 V at
       ss_cold, 0.23 V above the tails.
     - Row pm_cm at ss_cold.

Findings on the first cut
-------------------------

The first cut was read again against its benches, with `signoff sim` runs of the project's own
benches on a scratch copy with extra corners. The figures in the fix column are from the runs
that the README and doc/design_notes.rst named when the rows were written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - F1
     - At fs, 85 C, 1.62 V, vcm_in 0.45 V with res and cap low, the gain is 18.99 dB and HD3
       -85.5 dBc. The pair has 0.185 V across it (tail 0.821 V, d1p 0.636 V), because its Vsd
       is Vin_cm + Vsg1 - Vgs2 and the two thresholds move apart there.
     - serious
     - Stage 2 at a lower current density: 16 nfet_01v8_lvt units of 20/0.5 a side at 300 uA,
       so Vgs2 is about 0.52 V and the pair keeps 0.33 V. The gain there was 19.66 dB and HD3
       -92.6 dBc on the extracted core. X2 later moved stage 2 to 30/0.6 units at 400 uA.
     - Rows gain, function and hd3 of signoff/lesta_crossings.toml at fs_hot.
   * - F2
     - The stage-1 loads make more noise than the input pair: 33% of the output noise power at
       ss_hot against 23%, and 10.77 nV/rtHz there against the 10 of the stretch row.
     - serious
     - Fixed loads of 9/8 (four times the gate area), the pair at 436 uA. The noise split by
       block is in doc/design_notes.rst. The extracted core gives 9.92 nV/rtHz at ss_hot.
     - Rows noise and noise_stretch; `make noise-split`.
   * - F3
     - The output common mode misses 20 mV over mismatch: worst 38 mV of 30 samples at tt.
     - serious
     - Ranked by block (doc/design_notes.rst). L = 2 tail units with a three-unit replica, the
       replica pair's gates on the summing nodes (reviewed below) and a 7.5 kohm degeneration.
     - Row startup_mismatch.
   * - F4
     - The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um,
       each a device of its own name, so the w = 1 and w = 2 resistors cannot match in LVS.
     - tooling
     - Sense and degeneration resistors are res_high_po_1p41 (l = 170.1 and 31.3), Rz is
       res_high_po_2p85 (l = 1.4).
     - Check lvs of signoff/lesta_core.toml.
   * - F5
     - `make` ends in Error 1 on a clean clone, on a mismatch miss that signoff/pending lists.
     - minor
     - scripts/typical.sh runs every bench at tt, reports a miss listed as lesta:spec:ROW in
       signoff/pending and goes on, and fails on a simulation error or an unlisted miss.
     - `make` on a clean clone.
   * - F6
     - At fs, 85 C, 1.62 V with 12 uA of bias, the output common-mode error is 21.2 mV. The
       replica's load diodes sit at Vds = vbl (0.86 V), the real fixed loads at the stage-1
       node (0.53 V), so the fixed loads carry 0.7% less than their diodes (3 uA).
     - serious
     - CMFB degeneration from 10 to 7.5 kohm, for more DC gain in the CM loop, and fixed loads
       0.25% shorter than their diodes, which centres the error over the corners: 12.5 mV there
       on the extracted core. The attempts are in doc/design_notes.rst. A replica with its load
       diodes at the stage-1 node's voltage would remove the cause.
     - Row startup of signoff/lesta_crossings.toml at fs_hot_bias_high.
   * - F7
     - With 12 uA of bias at sf, -40 C, 1.62 V the circuit collapsed: tail Vsd 0.135 V, output
       common mode +693 mV, gain 14.9 dB. The replica pair, gated from a node of its own, kept
       its headroom while the real tail lost it, and the raised output lifted the OTA input
       through Rf.
     - serious
     - The replica pair's gates are the summing nodes xp and xn (reviewed below). The error
       there is now 6.3 mV and the gain 19.86 dB on the extracted core.
     - Every row of signoff/lesta_crossings.toml at sf_cold_bias_high.

Findings on the replica on the summing nodes
--------------------------------------------

The change of F3 and F7 adds two ports to the bias block and a second path from the output
common mode to the loads, so it was reviewed against the specification and the changed plan
alone. The review built its own deck from the plan's sizes (with guessed CMFB, stage-2 sources
and ideal passives) and ran it in ngspice. It found that the change holds the output common mode
at 0.834 V where the earlier arrangement latched at 1.518 V, and found no fault in differential
leakage into vbl (0.8 uV at 2 MHz), overload, start-up with a late input common mode, or noise
(8.68 nV/rtHz either way). The fix column gives the figures of the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - B1
     - The new CM path through Rf, the replica tails and the vbl pole (1.14 mS against about
       20 pF, 9.1 MHz) costs CM margin when the tails near triode: in the review's deck at sf
       -40 C with 12 uA, 48.0 deg at 1.54 V against 52.8 deg with the path cut.
     - serious
     - Not borne out on the built circuit, whose loop bench includes the path: 60.6 deg at sf
       -40 C, 1.62 V, 12 uA on the extracted core. The least CM margin of any crossing is
       50.9 deg, at fs 85 C, where the tails have headroom to spare.
     - Row pm_cm of signoff/lesta_crossings.toml at sf_cold_bias_high.
   * - B2
     - The changed plan stated 85 um of replica gate a side, but its sizes give 170 um (150 um
       and 20 um). At 75 um a device the replica would run at twice the pair's density and its
       tail 61 mV lower, which undoes the tracking.
     - minor
     - The text was wrong, the circuit is not: 150 um and 20 um a side at the pair's density
       (0.55 uA/um), 170 um of lvt gate a side on each summing node.
     - Rows pm_dm and noise.
   * - B3
     - The replica gates load the summing nodes and cost 3 to 4.6 deg of differential margin.
     - minor
     - Accepted. The extracted core gives 69.6 to 70.8 deg at the locked corners.
     - Row pm_dm.
   * - B4
     - The replica pair's drains sit at vbl (0.75 to 0.87 V) against 0.53 V on the real pair,
       so the replica pair works in triode and the fixed loads carry less than their diodes.
     - minor
     - Open in part, as F6: the error it makes stays within the start-up row at every locked
       and crossing corner, largest at fs 85 C with 12 uA (12.5 mV).
     - Row startup of both configurations.
   * - B5
     - The worst of 30 samples (19.2 mV) lies near the 20 mV limit with a sigma near 9 mV, so
       a fresh set of 30 seeds would often fail, and about 2% of parts exceed 20 mV.
     - minor
     - The row now draws its 30 samples at every locked corner. The 7.5 kohm degeneration cut
       the sigma at tt from 10.7 to 9.2 mV (schematic), and centring the fixed loads took the
       slow corners' static error from -10 to -3.6 mV. On the extracted core the worst sample
       is 18.3 mV and the rms 7.0 to 7.6 mV, about 1% of parts beyond 20 mV, as
       doc/design_notes.rst states.
     - Row startup_mismatch.

Findings on the model and the second circuit fault
--------------------------------------------------

The model, its bench and the datasheet generator add no block, loop or port, so they had no
plan review. The rows below are the faults found while they were built, by their own runs and by
the unit tests of tests/test_model.py. Those tests take their known answers from the equations
worked by hand. Twenty mutated copies of the model code (factors of 2, swapped arguments, signs,
min and max) were each failed by at least one test in a scratch run that is not kept. The
figures in D1 and D2 come from the model decks run with ngspice at tt on the extracted core, and
those in D7 from the loop bench (``signoff sim signoff/lesta_core.toml loop``) on a patched
scratch copy, all on 2026-12-25 and not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - The output stage's term from a DC sweep of the open-loop core gave -65 dBc at 400 mVpp at
       tt, where a 1 MHz tone gives -84.3 dBc. Stage 2 sits in its own Miller loop above 200 kHz,
       which a DC sweep leaves out.
     - serious
     - The model bench measures the open-loop HD3 with tones at 1 and 10 MHz (doc/failures.rst).
     - Model figure model_hd3_dbc against the hd3 row at each corner (datasheet).
   * - D2
     - The open-loop pole fit stopped in local minima (1.5 dB at 200 MHz on the core as built,
       2.26 dB with the Miller capacitors halved).
     - serious
     - Eighteen starting points, the best kept; the bench fails beyond 0.5 dB of misfit.
     - test_open_loop_pole_fit, test_open_loop_misfit_of_an_outlier.
   * - D3
     - The phase margin wrapped into (-180, 180], so a loop with 252 deg of lag read as 287.8 deg
       of margin instead of -72.2 deg.
     - serious
     - The phase is unwrapped from 1 kHz to the crossover.
     - test_phase_margin_of_an_unstable_loop.
   * - D4
     - The pair's static HD3 accepted an amplitude beyond the shorter end of an uneven sweep and
       extrapolated the spline (0.2 V on -0.1 to 0.3 V).
     - minor
     - The amplitude is checked against the shorter end.
     - test_static_hd3_refuses_beyond_an_uneven_sweep.
   * - D5
     - The tone fit's drift columns were in seconds, so least squares dropped the t^2 column
       and a bowed drift of 0.5 mV read a -80 dBc harmonic as -82.3 dBc.
     - minor
     - Time is counted in periods of the tone.
     - test_tone_harmonics_with_drift.
   * - D6
     - The model bench let an OSError (a missing run folder) end in a traceback rather than a
       failed bench with its reason.
     - minor
     - It reports every such error as "model bench failed" and exits 1.
     - test_bench_with_missing_work_folder.
   * - D7
     - The planted fault cc_small (Miller capacitors of 0.8 pF) is caught by pm_dm with little
       to spare: 53.9, 54.4 and 52.7 deg at tt, ss_hot and ff_cold against 55. It also takes
       pm_cm to 32 to 40 deg, which lesta_core.toml has no row for.
     - minor
     - Accepted. The fault fails the row at all three corners of lesta_core.toml. A change that
       adds differential margin must be checked against it, as the fault check will show.
     - The faults check of signoff/lesta_core.toml.

Findings on the gain steps
--------------------------

The plan of the gain steps was reviewed by hand before the circuits were built (S and T rows).
The change as built was then given, with the specification alone, to a fresh reviewer who ran
no simulation (G rows). Figures in the last column come from the sign-off runs named in the
README, on the extracted core with lesta_fb and lesta_ccsw as schematics, unless the row names
another run. The step rows are named stepN_row in signoff/lesta.toml and
signoff/lesta_crossings.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - CMRR at 8 dB needs the sides' ratio mismatch within 1.1%, against 3.5% at 20 dB. The
       first release's units would fail about 11 of 150 samples near 46.5 dB.
     - serious
     - The 1 kohm unit is three parallel res_high_po strips, 2.85 um by 25.08 um (about four
       times the area). Strips at 5.73 um would put about 1 pF on the 10 kohm string.
     - step8_cmrr and step14_cmrr, 30 samples at each locked corner.
   * - S2
     - An open Miller leg shorted across its capacitor still ties the output to the stage-1
       node through its nulling resistor, and an NMOS short between two nodes near 0.9 V does
       not turn on at ss_cold.
     - serious
     - A series nfet_01v8_lvt at the stage-1 end opens the leg (its source at d1). The first cut
       held an open leg discharged with a pfet_01v8_lvt across its capacitor; R6 replaced it
       with a hold at the stage-2 gate level.
     - The 20 dB rows with both legs open, the mode rows.
   * - S3
     - More gm1 for the 26 dB bandwidth costs the output CM over mismatch and the tail's
       headroom at 8 dB.
     - serious
     - gm1 is kept. The 26 dB bandwidth is 14.3 MHz at ss_hot without a summing-node capacitor.
       The tail is not widened in this cut (see G2).
     - step26_bandwidth at the locked corners and crossings, step8_cm_error at the crossings.
   * - S4
     - Legs scaled to hold Rz C put the nulling zero in the right half-plane at 8 dB, where the
       CS devices fall to about 150 uA.
     - serious
     - Each leg's resistor is 1.65 kohm, sized for the 8 and 14 dB gm2 with the switch in
       series.
     - step8_pm_dm and step14_pm_dm at the locked corners and crossings.
   * - S5
     - The steps add about an hour of CPU to CI.
     - serious
     - Each deck runs all four steps in one ngspice run, CMRR runs them inside each sample, and
       the mode bench runs the logic in d_cosim for 30 us.
     - The wall and CPU time that .ci/run prints.
   * - T1
     - 8 dB, not 26 dB, is the worst HD3 step, because each output drives 1.9 kohm.
     - minor
     - Budget rewritten.
     - step8_hd3 at the locked corners and crossings.
   * - T2
     - The tap switch's Ron is largest at ss_hot, not ss_cold.
     - minor
     - Widths 128, 64, 32 and 16 um set Ron near 1% of each step's Rf at ss_hot and 1.62 V.
     - stepN_gain at ss_hot.
   * - T3
     - A leg switched in dumps its charge into the stage-1 node, so the output CM dips and the
       gain drops for about 0.3 us.
     - minor
     - The mode bench reads the gain from 2 us and the CM from 1 us after each change.
     - mode_gain_tt, mode_gain and mode_cm.
   * - G1
     - With Cc fixed at 26 dB, the bandwidth at ss 85 C with 8 uA of bias was estimated at 9.0
       to 9.3 MHz.
     - serious
     - None needed. The run gives 11.09 MHz there and 14.3 MHz at ss_hot.
     - step26_bandwidth at the crossings.
   * - G2
     - At 8 dB the OTA inputs sit highest, so the tail may leave saturation at sf -40 C and the
       CMFB absorbs the lost current as an output CM error.
     - serious
     - The DC CM error at 8 dB was 16.1 mV at sf -40 C with 12 uA of bias (6.3 mV at 20 dB),
       without mismatch. The tail and replica track within 0.4% there; the drift is in the
       CMFB branch, and the slow CM path (R3) removes it.
     - step8_cm_error at the crossings; step8_cm_error_mismatch over 30 samples.
   * - G3
     - The mode bench runs 4 of the 12 transitions and never 2-0 or 3-0, which close both legs
       on one clock. It reads the gain and CM only, so swapped leg gates would pass it.
     - serious
     - benches/mode_all.sp runs the other eight changes (2, 1, 3, 2, 0, 3, 0, 1, 2) and reads
       every switch gate back at the end of each window. A scratch run at tt with cca and ccb
       swapped at the bridges, not kept, gave two gate errors and the same gain error.
     - mode_all_gain, mode_all_cm and mode_all_gates.
   * - G4
     - The open leg's discharge PMOS may be nearly off at sf -40 C, so the leg's charge is
       undefined when it closes.
     - minor
     - The discharge PMOS is gone (R6). The hold switches are NMOS gated at vdd from the
       legs' complements, and both mode benches run at sf -40 C.
     - mode_cm and mode_all_cm of signoff/lesta_crossings.toml at sf_cold.
   * - G5
     - At 8 dB with 8 uA of bias the CS devices keep about 38 uA at the signal peak.
     - serious
     - None needed where the rows hold.
     - step8_hd3 and step8_pm_dm at ss 85 C with 8 uA of bias.
   * - G6
     - The schematic might leave out the string's capacitance, on which the strip width
       depends.
     - serious
     - None needed. The kit's res_high_po model puts each strip's capacitance to its body at
       both ends, so every run carries it, and the d1 loads are in every run.
     - The 20 dB rows, rerun with the string.
   * - G7
     - The leg switch's Ron at ss_cold adds 130 to 300 ohm to the nulling resistor.
     - minor
     - The switch is in every transistor-level run.
     - stepN_pm_dm at ff_cold and at ff 85 C with high passives.
   * - G8
     - The gates are driven by ideal sources and bridges, and the logic's rail is not stated.
     - minor
     - The logic runs from its own supply at vdd's level. The hardened block's output cells,
       the kit's SPICE at transistor level, drive the gates in every deck of the amplifier;
       d_cosim's bridges feed only their inputs.
     - Every row of signoff/lesta.toml and signoff/lesta_crossings.toml, with the cells listed
       and extracted from the kit's layouts.
   * - G9
     - An asynchronous reset during a sequence may leave every tap open for about 1 ns while
       the tap flops reset.
     - minor
     - Measured with the logic's whole reset path at transistor level (reset_mid.sp): no window
       with every tap open at the four slow and fast corners; tap26 and tap20 overlap 0.064 to
       0.283 ns. The logic is unchanged.
     - reset_mid_gates, reset_mid_gain and reset_mid_cm.
   * - G10
     - The logic has no planted fault, and the datasheet omits the DC current into the mixer
       at 8 dB.
     - minor
     - The logic's fault (tests/faults/tap_break_before_make.patch) stands; the datasheet is
       still the first release's.
     - logic_sequence under the fault; pending row datasheet_over_steps.

Findings on the first cut of the gain steps
-------------------------------------------

The first cut of the gain steps was read as a designer would, and the remaining plan was then
given with the specification and the project to a fresh reviewer who hunted faults between its
parts by reading. The fixes below were built before lesta_fb and lesta_ccsw are drawn. Scratch
figures come from operating points and .ac runs of circuits/lesta.spice on the schematic
(2026-12-25, not kept); row figures come from the runs that the rows name, or else from the run
that the README named when the row was written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R2
     - The rows that judge the logic and the whole circuit with the logic acting stood only in
       the project's own file.
     - minor
     - They are locked: logic_sequence, logic_reset, mode_gain_tt and mode_gain. The project's
       rows of the same names are gone.
     - signoff/lesta.limits.toml.
   * - R3
     - The DC output CM error grows with the bias current (16.1 mV at 8 dB, sf -40 C, 12 uA
       without mismatch), and mismatch adds 7 to 9 mV rms, so 30 samples at the 12 uA crossings
       reach 35 mV against 20.
     - serious
     - The branch currents at 10 and 12 uA put the drift in the CMFB branch (doc/failures.rst).
       A slow integrating path in the CMFB now trims one vcmfb diode unit until the sense node
       equals vocm (reviewed below, K rows).
     - step8_cm_error_mismatch and cm_error_mismatch at the two 12 uA crossings;
       startup_mismatch and its aim.
   * - R4
     - pm_dm fell 5 to 10 deg with the taps, and the shares of the switches and the string were
       not known.
     - minor
     - Run at sf -40 C with 12 uA, 20 dB (schematic): the three open switches cost 2.3 deg, the
       10 kohm of string beyond the closed tap 1.7 deg, the closed switch 0.4 deg. The switches
       are now sized to their Ron budget (1% of Rf at ss 85 C, 1.62 V): 128, 56, 28 and 14 um.
       Drawn, the network costs about 2 deg more there (doc/design_notes.rst, "What drawing
       moved").
     - pm_dm and stepN_pm_dm at every corner and crossing.
   * - R5
     - The noise deck found its spectra by plot number.
     - minor
     - It takes the plot just before each run's integral and reads its vectors by name, so a
       plot of the wrong kind stops the run.
     - noise and stepN_noise.
   * - R6
     - A discharged Miller leg dumps C (vout - vd1) into the stage-1 node when it closes: the
       output CM fell 165 mV for 0.3 us at tt.
     - serious
     - An open leg is held at a copy of the stage-2 gate level through a 70 kohm switch gated by
       the leg's complement, made inside lesta_ccsw; a half-size dummy on d1 takes back the
       series switch's charge (reviewed below, H rows). The mode benches print the first
       microsecond's CM and differential excursions. Closing both legs now moves the output
       CM by 7 mV at sf -40 C with 12 uA; the larger excursion there follows the tap change
       (pending row mode_first_us_cm_aim).
     - The figures mode_cm_first_mv and mode_all_cm_first_mv at every corner and crossing run.
   * - X1
     - The mode benches at all ten crossings would take CI past its CPU budget.
     - serious
     - The mode rows at the crossings run at sf -40 C and at fs 85 C with 10 and 12 uA;
       ``make mode-crossings`` runs the other seven. The Makefile runs the drawn core's
       configuration first, then the two long ones side by side with the cores shared between
       them; the hd3 bench keeps four periods on 2 ns steps. CI took 1302 s and 141 CPU
       minutes (2026-12-26 02:12 UTC), and 1499 s and 163 CPU minutes at 02:56 UTC.
     - The wall and CPU time that .ci/run prints.
   * - X2
     - The 26 dB tone error at fs 85 C was 0.485 dB against the 0.5 dB mode row.
     - serious
     - Stage 2 at 400 uA a side in units of 30/0.6 um (doc/failures.rst).
     - mode_gain at fs_hot and fs_hot_bias_high.
   * - X3
     - Placing lesta_fb and lesta_ccsw inside lesta_core's layout would break its LVS and hide
       their layout keys.
     - serious
     - lesta_core.tcl draws the core alone; lesta_fb and lesta_ccsw are leaves drawn by their
       own scripts, each with its layout key in signoff/lesta.toml and
       signoff/lesta_crossings.toml and its own configuration of kind analog.
     - DRC and LVS of signoff/lesta_core.toml, lesta_fb.toml and lesta_ccsw.toml.
   * - X4
     - A flow that runs only as a command bench leaves the mode benches without its netlist.
     - serious
     - The flow is a build step (make flow, before signoff in make test); the bench
       flow_reports reads its reports, and the mode decks stop on a missing netlist or cell
       file.
     - flow_route_drc, flow_antenna, flow_electrical and the four slack rows.
   * - X5
     - The CM work was planned after drawing, which would redraw the core and the legs.
     - serious
     - Done before drawing, with the slow path reviewed first.
     - This table.
   * - Y1
     - A reset stepped through make-before-break may leave every tap open for about 1 ns.
     - minor
     - Run with the reset path at transistor level (G9): no window with every tap open.
     - reset_mid_gates, reset_mid_gain and reset_mid_cm.
   * - Y2
     - Slack rows that join the lock later would clash with project rows of the same names.
     - minor
     - The lock's copy replaces the project's rows, as it did for R2.
     - The lock's rows setup_slack_slow, hold_slack_slow, setup_slack_fast and
       hold_slack_fast, with flow_route_drc, flow_antenna and flow_electrical; the project's
       rows of those names are dropped.
   * - Y3
     - The hold switch to a level near 0.5 V needs an NMOS gated by the leg's complement.
     - minor
     - The complements are made inside lesta_ccsw by one inverter a leg, so the block's and the
       top cell's ports stay as they were.
     - The mode rows with the logic acting.

Findings on the held Miller legs
--------------------------------

The hold of R6 changes lesta_ccsw, so it was reviewed against the specification and the changed
plan alone. The reviewer ran small ngspice decks of a common-source unit, the hold level and the
series switch, and estimated the output steps by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - H1
     - The series switches inject 25 to 40 fC each into d1 at every edge, which alone lifts the
       output CM about 30 mV when both legs open and adds to the closing step at ff 1.98 V.
     - serious
     - A half-size dummy on d1 for each series switch, gated by the leg's complement, from
       inverters a few times minimum size so that the two edges nearly coincide.
     - mode_cm_first_mv and mode_all_cm_first_mv.
   * - H2
     - The hold level follows vdd through its resistor: h - d1 spans -7.5 to +31 mV over the
       corners and the resistor's spread.
     - minor
     - Kept, with the resized stage-2 unit at about 22 uA: -20 to +12 mV at 20 dB. Feeding the
       level from the stage-2 mirror would need vbp at a new port of the core and of lesta_ccsw.
     - The same figures.
   * - H3
     - Under a tone the open leg's node k carries part of the output swing, so a closing still
       moves the differential output.
     - minor
     - Accepted. The mode benches print the first microsecond's differential excursion; the
       gain rows read from 2 us.
     - mode_diff_first_mv and mode_all_diff_first_mv.
   * - H4
     - The hold switch's resistance spans 36 to 136 kohm over the corners.
     - minor
     - Stated in the circuit's comment. At 36 kohm the two open legs load each output with about
       20 uS at 1 MHz, within the rows.
     - hd3 and stepN_hd3 at ff_cold; ac rows.

Findings on the slow CM path
----------------------------

The slow path of R3 changes the CM loop, so it was reviewed against the specification and the
changed plan alone. The reviewer ran small ngspice decks of the slow pair with the kit's mismatch
and of the vcmfb node, and worked the loop by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - K1
     - The plan's 1.0 deg of CM margin lost at fs 85 C would take the extracted core's 50.9 deg
       below the 50 deg row.
     - serious
     - The slow pair's gate sits behind about 300 kohm, which brings the cost to 0.7 deg on the
       schematic, and the resized stage 2 adds 1.5 deg there.
     - pm_cm at every corner, crossing and step; pm_cm_aim.
   * - K2
     - The slow pair's offset with 2/2 um devices reaches 20.6 mV in 40 samples at fs 85 C,
       1.98 V, 12 uA, and its mean moves with the supply.
     - serious
     - Pair of 8/4 um and mirror of 8/8 um: sigma 1.3 mV over 30 samples (schematic), mean -0.5
       to -6 mV, largest at 1.98 V.
     - cm_error_mismatch, step8_cm_error_mismatch, startup_mismatch and its aim.
   * - K3
     - The slow path can only turn its unit down to zero, so it raises the output CM by at most
       46 mV at 10 uA of bias.
     - minor
     - Accepted. The main path's worst error over the samples is -35 mV, within that range.
     - The same rows.
   * - K4
     - The slow path settles with a time constant near 3.8 us at ss 85 C with 8 uA.
     - minor
     - Accepted. The mode rows' CM windows see only the main path's step-to-step difference,
       and the startup bench reads at 20 us.
     - mode_cm, mode_all_cm and startup at every corner.

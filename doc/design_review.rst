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
are not kept. Row figures are from the run named in the README.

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
     - pfet_01v8_lvt pair at L = 1 um, 400 um a side. The tail runs at 0.7 uA/um, Vdsat about
       0.14 V, and keeps 0.29 V at ss_cold.
     - Rows gain, bandwidth, hd3 and function at ss_cold.
   * - R2
     - At vcm_in 0.45 V the pair drain, set by the stage-2 Vgs, leaves the pair in triode at the
       fast hot corners when stage 2 uses the standard NMOS.
     - serious
     - nfet_01v8_lvt common-source devices, 80 um a side at 400 uA, so Vgs2 is 0.57 V at ff_hot
       and the pair keeps 0.30 V of Vsd.
     - Rows gain, hd3 and function at ff_hot.
   * - R3
     - No locked corner reaches the worst lvt PMOS corners (sf cold, fs hot).
     - serious
     - Crossing runs outside CI at sf -40 C and fs 85 C with the supply and input extremes.
     - Not run yet; listed in signoff/pending (crossings).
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
     - A replica of stage 1 in the bias block. Its two branches, each with its own tail (one
       whole tail unit toward the load diode), set the fixed loads and the CMFB tails, so the
       currents that meet at the stage-1 nodes all follow the tail. Every copy is a repeated
       unit instance.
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
     - The CMFB pair's vocm-side current is copied 1:3 into a six-unit diode (84 uA). The
       controlled loads copy it 1:2.
     - Row pm_cm at ff_cold.
   * - M1
     - The DC current into the mixer is 28 to 48 uA a side, not 36 to 41 uA.
     - minor
     - Stage 2 runs 400 uA a side, so the common-source devices keep about 350 uA at ff.
     - Rows idd and function at ff_cold and ff_hot.
   * - M2
     - The CMFB NMOS pair leaves 25 to 35 mV of tail margin at ss_cold.
     - minor
     - nfet_01v8_lvt CMFB pair. Its split tails, long units at 0.9 uA/um, sit at 0.19 V at
       ss_cold.
     - Row startup at ss_cold.
   * - M3
     - The loads' flicker share is about twice as large cold as hot, so sizing at ss_hot alone
       misses it.
     - minor
     - Loads at L = 4 um. The noise bench prints the flicker corner (flicker_corner_khz) at every
       corner.
     - Row noise at every corner, and the extra figure flicker_corner_khz.
   * - M4
     - At a phase margin near 80 degrees the -3 dB point is 1.2 fc, not 1.4 fc.
     - minor
     - Cc of 1.6 pF against gm1 of 1.6 mS at ss_hot. The bandwidth is 14.5 MHz there. With the
       planned 1.9 pF it was 11.8 MHz (doc/failures.rst).
     - Row bandwidth at ss_hot.
   * - C1
     - The CMFB pair cannot give a 12 MHz CM crossover within its headroom. Undegenerated, with
       about 0.1 V of overdrive, it crosses near 26 MHz and leaves about 40 degrees.
     - serious
     - Split CMFB tails with a 10 kohm res_high_po between the pair's sources. A run with the
       sources joined (and the earlier 1.9 pF Cc) crossed at 13 to 23 MHz with 33 to 45 degrees
       at the five corners.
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
       error is 3.3 to 8.3 mV at the locked corners. Operating points at the crossings give
       -16.5 mV at fs 85 C and +7.5 mV at sf -40 C, inside the row but above the 10 mV budget at
       fs 85 C.
     - Row startup at every corner.
   * - V2
     - The Gm estimate leaves out the pair's body effect and the tails' output conductance, so the
       CM loop crosses at 8 to 10 MHz rather than 12.7 MHz.
     - minor
     - Accepted. With Rdeg = 10 kohm and Cc = 1.6 pF the loop bench gives a CM crossover of 5.2
       to 10.8 MHz and 62.5 to 72.3 degrees. A lower Rdeg would cut the static error over
       mismatch, and is the first step to try once the c2 and vcmfb poles move up.
     - Rows pm_cm and cm_crossover.
   * - V3
     - Every ratio mismatch in the chain from the tail to the controlled loads is referred to the
       output common mode through 1/gmloop, about 10 kohm. Over 15 seeds at tt the reviewer found
       a sigma of 10.5 mV.
     - minor
     - Partly mended, still open. The first cut gave a sigma of 15 mV and a worst sample of 68 mV
       over 30 samples at tt, most of it from a 20 um replica tail. With a whole tail unit as the
       load branch's replica the sigma is 9.3 to 10.9 mV at the five corners and the worst
       sample 38 mV at tt. The remaining terms are each near 0.5 uA, so the CM loop's DC gain
       must rise.
     - Row startup_mismatch (pending).
   * - V4
     - With pfet_01v8 CMFB diodes the pair's drains sit at 0.25 V at ss_cold and the pair is in
       triode.
     - minor
     - pfet_01v8_lvt diodes and mirror. The pair's drains sit at 0.42 V at ss_cold, 0.23 V above
       the tails.
     - Row pm_cm at ss_cold.

Design failures
===============

Each entry is a failure met while the circuits and the layout were built, with its cause and the
fix. The figures come from operating-point and .ac runs of circuits/lesta.spice with the common
fixture, and from `signoff sim` runs of the benches on scratch copies of the circuits at each
step, all made on 2026-12-25. Those runs are not kept. Later entries may have changed a size
that an earlier fix set; the circuits and doc/design_notes.rst give the sizes as built. The
section on the first cut's budgets names its own run.

Output common mode 37 mV high at tt
-----------------------------------

The first bias block copied the replica's load diode (4.5 um, one finger) into loads drawn as one
31.5 um device with seven fingers. In the kit's model the two do not scale by their widths. A
single-corner check gave a ratio of 7.27 instead of 7, so the fixed loads took about 4% more than
their share and the CMFB had to absorb 4 uA.

Fix: every load, the vcmfb diode and the CMFB tails are now repeated instances of exactly the unit
in the replica branch, so each ratio is a count of instances.

Output common mode 99 mV low at ff_hot
--------------------------------------

The replica first had one tail that fed two replica pair devices, one toward the load diode and
one toward the CMFB-tail diode. At ff_hot the load diode's Vgs (0.84 V) is above the replica pair's
source (0.87 V less its Vsd), so that pair device went into triode and the other took most of the
tail current. The fixed loads then carried 83 uA against 98 uA.

Fix: each replica branch has its own tail. A replica pair device in triode no longer changes the
current of its branch.

Output common-mode error spread of 32 mV over the corners
---------------------------------------------------------

With the unit devices in place, the error still ran from +12 mV (ff_hot) to -20 mV (ss_cold). Two
causes were found. The CMFB tails work at Vds 0.27 V while their diode is at 0.63 V, and the
1:3 PMOS copies of the CMFB sit 0.2 V below their diode at ss_cold and 0.5 V above it at ff_hot.

Fix: the CMFB PMOS mirror went to L = 2 um, which halved its part of the spread, and the CMFB-tail
diode was made 7% narrower than its copies.

Common-mode peaking with the first CMFB mirror
----------------------------------------------

A 20 um by 2 um PMOS mirror put about 1.2 pF on its diode node, a pole near 40 MHz, and the
common-mode response from vocm peaked by 1.2 dB at tt and 2.4 dB at ff_hot. A 10 um by 1 um
mirror removed the peaking but brought back the Vsd error above.

Fix: 5 um by 2 um mirror devices, which keep L = 2 um with a quarter of the first gate area. With
them the loop bench gives 56.6 degrees at ff_hot where the 10 um by 2 um mirror gave 52.0 degrees.

Closed-loop gain of 19.47 dB at ff_hot
--------------------------------------

The first stage 2 ran 300 uA a side in a 40 um common-source device. Its gain is limited by the
load it drives (the 20 kohm filter, the feedback network and the 80 kohm sense resistors, 216 uS a
side), and at ff_hot the input pair has only 0.27 V of Vsd, where its output conductance doubles.
The open-loop gain fell to about 240.

Fix: stage 2 now runs 400 uA a side in an 80 um device. gm2 rises to about 4.5 mS and Vgs2 falls,
which gives the pair more Vsd at ff_hot. The gain is 19.66 dB there.

Bandwidth of 11.8 MHz at ss_hot against a 14 MHz budget
-------------------------------------------------------

With Cc = 1.9 pF the differential loop crossed at 10.1 MHz at ss_hot, a GBW of about 110 MHz
against the 127 MHz budget, because gm1 at ss_hot is 1.64 mS rather than the planned 2.2 mS.

Fix: Cc = 1.6 pF. The bandwidth is 14.5 MHz at ss_hot and the differential margin 80 degrees.
The CM loop crosses higher too, so the degeneration resistor went from 8.5 to 10 kohm.

One mismatch sample 74 mV off vocm
----------------------------------

Thirty fixed-seed samples of the startup bench at tt gave a sigma of 15 mV, and sample 25 ended
74 mV above vocm. Its operating point showed the load branch's replica tail, a 20 um device,
4.4% above its nominal current, so the fixed loads took 4 uA more than their share. The CM loop
turns each microampere into about 10 mV, because its transconductance is set by the crossover
(2 pi fcm Cc, about 0.1 mS) and not by its DC gain.

Fix: the load branch's replica tail is now one whole tail unit (100 um, 70 uA) feeding five load
units, and the CMFB branch's tail is 40 um. The sigma fell to 9.3 to 10.9 mV at the five corners,
with a worst sample of 42 mV at ss_cold. That is still outside the 20 mV of the startup row, so
the row startup_mismatch is pending. The remaining terms (the tail against its replica, the CMFB
mirror and the CMFB pair) are each near 0.5 uA, so the next step must raise the CM loop's DC gain
rather than the matching.

Mismatch that scratch runs did not show
---------------------------------------

The mismatch sample above first looked fine when its deck was rerun by hand: 2.3 mV instead of
74 mV. The hand runs lacked the kit's ngspice start-up setting (ngbehavior=hsa), without which
the kit's mismatch terms are not drawn per device instance. signoff's own runs have it.

Fix: every scratch run now starts with that setting, and every mismatch figure in these notes
comes from signoff's runs.

Budgets the first cut misses
----------------------------

The figures are from the first whole run of signoff run signoff/lesta.toml, on the schematic
(2026-12-25, before the drawn core). The noise and the CM crossover have since been mended
(doc/design_notes.rst).

- The noise at ss_hot is 10.77 nV/rtHz against the 10.5 budget (and the 10 stretch row). With the
  7.15 that the input and feedback resistors make there, the OTA's share is about 8.1 against
  7.7 budgeted, found by subtraction rather than by a run of its own.
- The supply current is 1.33 mA at tt against the 1.1 mA budget, because stage 2 runs 400 uA a
  side and the replica 98 uA.
- The CM loop crosses at 5.2 to 10.8 MHz rather than near 12 MHz. It was kept low for phase
  margin at ff_hot, which costs static accuracy over mismatch (see above).

Output common mode 113 mV off with mixed tail lengths
-----------------------------------------------------

When the tail units went to L = 2 um, the CMFB branch's replica tail stayed at L = 1 um. The two
no longer copied vbp alike, and the CMFB tails carried the wrong share.

Fix: the CMFB branch's tail is 0.4 of a tail unit at L = 2 um, in fingers of the unit's width.

Stage-2 current of 381 uA with an L = 2 reference
-------------------------------------------------

Moving the PMOS reference diode to L = 2 um, to match the tail, also moved the stage-2 sources,
which stay at L = 1 um. Stage 2 rose to 381 uA a side and the output common-mode error at the ss
corners to -18 mV.

Fix: the reference is back at L = 1 um, like the stage-2 sources. The tail units copy it at
L = 2 um, which the replica tracks.

Collapse with 12 uA of bias at sf -40 C
---------------------------------------

With the replica pair gated from a node of the bias block's own, 12 uA of bias at sf, -40 C and
1.62 V left the real tail at 0.135 V of Vsd while the replica kept its headroom. The fixed loads
then asked more than the tail gave, the output common mode rose by 693 mV, the raised output
lifted the OTA input through Rf, and the gain fell to 14.9 dB. The change from 11.5 to 12 uA was
a cliff, because the loop through Rf is positive.

Fix: the replica pair's gates are the summing nodes xp and xn, so its source follows the real
pair's at every corner and bias current (reviewed, doc/design_review.rst). 12 uA now gives
6.3 mV there on the extracted core.

Output common-mode error of 21 mV at fs 85 C with 12 uA
-------------------------------------------------------

The error grew faster than the bias current: -1.5, -8.4 and -21.2 mV at 8, 10 and 12 uA. The
34 fixed loads sit at the stage-1 node (0.53 V) and their diodes at vbl (0.86 V), so the loads
carry 0.7% less, and the CMFB pair had to unbalance by 2.7 uA to cover it.

Fix: a 7.5 kohm degeneration in place of 10 kohm, and fixed loads 0.25% shorter than their
diodes, which centres the error over the corners. The crossing gives 12.5 mV on the extracted
core (doc/design_notes.rst, with the attempts).

Output common-mode error of 28 mV over mismatch at ss_hot
---------------------------------------------------------

The row startup_mismatch first drew its samples at tt alone. Drawn at every locked corner, the
schematic's worst samples were 26.8 mV at ss_cold and 28.0 mV at ss_hot, because the static
error there (-7.8 and -9.8 mV) added to a sigma of 10.5 to 11 mV.

Fix: the fixed loads' 0.25% trim centres the static error at -3.6 to +3.9 mV, and the row now
draws its samples at every locked corner. The extracted core's worst sample is 18.3 mV.

Replica pair at another current density
---------------------------------------

When the load branch's replica grew to three tail units, its pair at first ran at a different
current density from the real pair, so its source sat at another voltage than the real tail's
and the replica tails no longer worked at the real tail's Vsd.

Fix: the replica pair devices are 150 um for 165 uA, and the CMFB branch's 20 um for 22 uA,
both at the real pair's 0.55 uA/um.

Mismatch switched off per block
-------------------------------

The mismatch ranking first set ``.param mismatch_factor=0`` inside each block's subcircuit, and
every sample failed: signoff sets that parameter itself and the line came out as
``mismatch_factor=$``.

Fix: the ranking passes the parameter on the scratch copy's .subckt line
(``.subckt lesta_bias ... vss mismatch_factor=0``), which ngspice takes as the block's default.

hd3 bench time-out on the extracted core
----------------------------------------

The hd3 bench simulates two copies of the core, closed and open loop, over 17 us at 1 ns
steps. On the extracted core it took about 10 minutes a corner and more than 30 minutes at tt,
so the first whole run on the extracted core ended with no hd3 figure at tt. ngspice's counts
over the first microsecond at tt showed 12.7 Newton iterations and 0.12 rejected steps per time
point with both copies, against 3.7 and 0.03 with either copy alone, and 79 s against 6 s.
Trapezoidal integration rang in the combined circuit.

Fix: the hd3 deck integrates with Gear's method (79 s to 16 s for that microsecond). On the
schematic the HD3 figures move by at most 0.12 dB (tt, fs 85 C, ss 85 C with 8 uA).

Layout
------

These came up while the blocks were drawn and checked by DRC and LVS against their own
schematics.

- Magic's Tcl has no ``clock`` command, so the scripts time themselves with
  ``::tcl::clock::milliseconds``.
- The NMOS generator's guard-ring contacts at viagb 100 come 0.17 um apart where two units
  share a ring corner (mcon.2). The stage-2 array uses viagb 90, which keeps them 0.58 um apart.
- A MIM capacitor needs 1.34 um from its capm to metal3 of another net (capm.11). The via
  stacks beside the Miller and bypass capacitors sit 1.35 to 1.55 um away.
- ``draw::wire`` extends each segment by half its width at both ends to fill corners. In one
  block that extension brought a wire end within met1.2 spacing of other metal1. Wire ends
  are now placed with the extension counted.
- A vss bar tied to the rail only through its ptaps reaches vss through the substrate alone,
  which LVS refuses. Every such bar has a metal1 strap to the rail.
- ``draw::bbox`` clears the selection after it reads the box, so a move right after it did
  nothing. The block scripts select the cell again before they move it.
- A second GDS write of a cell dropped the high-resistance poly marker of its resistors, so
  the configurations take the .mag as the layout.
- The generators draw multi-finger devices without strapping their fingers. Every script
  straps sources and drains in metal1 and metal2 itself.
- After Magic reports timestamp mismatches in a block's subcells, ``getcell`` returns nothing.
  The core's placement helper finds the new instance by name instead.
- The bias block's schematic changed (the replica pair's gates) while its layout was drawn, and
  its first LVS failed on the two new ports. The script was redrawn for the new ports.
- The resized stage-2 units (7.5 um fingers) lifted the first row's gate contacts 2.5 um above
  the nulling resistor's top terminal, which the d1p gate line had overlapped. A metal1 strip
  now carries the terminal up to the gate line.
- The resized stage 2 grew 6.8 um upward, so the core's d1p and d1n route at y = -172 um ran
  over the common-source array. The core script moves stage 2 down by 6.805 um and the supply
  straps with it, which restores the old clearance.

The model's output-stage distortion from a DC sweep
----------------------------------------------------

The figures in this entry and the next come from the model decks run with ngspice at tt on the
extracted core (2026-12-25), in a scratch folder that is not kept.

The first model took the output stage's odd-order term from a DC sweep of the open-loop core
into its load (a1 and a3 of the differential transfer). At tt that gave an open-loop HD3 of
about -65 dBc at 400 mVpp, while a 1 MHz tone on the same core gives -84.3 dBc. Above the Miller
pole (about 200 kHz) stage 2 sits inside its own loop through Cc, which the DC sweep leaves out,
and at DC the stage-1 output resistance adds its own curvature. The closed-loop estimate would
have been 19 dB pessimistic.

Fix: the model bench drives the open-loop core with a tone at 1 MHz and at 10 MHz (model/decks/
tone.sp) and fits the harmonics with a drift term beside them, so the output stage's term is
measured where it is used. Between the two tones the model interpolates on log scales.

Local minima in the open-loop pole fit
--------------------------------------

The fit of the open-loop gain to a0, three poles and a zero started from one guess. On the
extracted core at tt it found the true poles when fitted to 300 MHz (0.025 dB) but stopped in
local minima at 100 and 200 MHz (0.39 and 1.5 dB). With the Miller capacitors halved it missed
by 2.26 dB, and the bench stopped on its own misfit limit (0.5 dB).

Fix: the fit starts from eighteen guesses for the high-frequency poles and the zero, spread
around the core's gain-bandwidth, and keeps the best. Both cores now fit within 0.02 dB at every
range tried.

No model bin for a short lvt PMOS
---------------------------------

The first cut of lesta_ccsw sized the discharge switch across each Miller capacitor as a
pfet_01v8_lvt at L = 0.15 um. The kit has no model bin for that length, so ngspice found no
model for the device and the run failed (first run at tt on 2026-12-25).

Fix: the switch is sized at L = 0.35 um, the shortest length with a bin. It only holds the open
leg discharged, so its speed does not matter.

The switch gates read a vector that was not saved
-------------------------------------------------

Each step deck reads the gate level from v(vdd) after an operating point, so that the gates
follow the corner's supply. The first cut of the ac and cmrr decks saved only the outputs, so the
read failed and the run stopped (first runs at tt on 2026-12-25). A save list in the noise deck
stopped its .noise in the same way.

Fix: every deck that reads the level saves vdd, and the noise deck has no save list.

The string's planted fault no longer applied
--------------------------------------------

The first CI run of the gain steps (2026-12-25, clean clone) ended in SIGNOFF FAIL on the faults
check of signoff/lesta.toml: the patch rf_nine_units was written against the first release's
two ten-unit strings, and both its hunks were rejected by the tapped string.

Fix: the patch now cuts the segment between the 14 and 20 dB taps to four units a side, the same
miscount of Rf at 20 dB (nine units), and the row function_tt still catches it.

A comparison read as an output redirect
---------------------------------------

The first cut of the mode_all deck compared each switch gate with half the supply inside a
``let`` with ``>``, which ngspice's control language takes as an output redirect, so the run
stopped with "ambiguous output redirect" (tt, 2026-12-25). Fix: the deck uses ``gt``, ``lt``,
``eq`` and ``ne``.

Output common mode that drifts with the bias current
----------------------------------------------------

With 12 uA of bias the static output CM error reached -16 mV at 8 dB, sf -40 C, and -12.5 mV at
fs 85 C, against at most 8 mV at 10 uA. Operating points of every branch at 10 and 12 uA
(schematic, scratch decks) showed that the tail, the replica and the fixed loads keep their
ratios within 0.4%, but the CMFB branch does not: its split tails sit at Vds 0.23 V, close to
their Vdsat at 12 uA, and lose 0.8% against their diode, and the 1:3 PMOS copy into the vcmfb
diode loses 1.1%, because its diode's Vsg grows to 0.97 V while the copies stay at 0.74 V. The
CM loop turns that 2% of the controlled current into about 10 mV. Over 30 mismatch samples on
the extracted core the worst errors were 35 mV (8 dB, sf -40 C, 12 uA) and 22 mV (fs 85 C,
12 uA), against 20 mV.

Fix: a slow integrating path in the CMFB trims one of the vcmfb diode units until the sense node
equals vocm, so every ratio error of the main path drops out and the error becomes the slow
pair's offset. Three sizing attempts on the main path alone, in doc/design_notes.rst, did not
reach the limit.

The slow pair's gate on the sense node
--------------------------------------

The first schematic of the slow CMFB path put its pair's gate straight on the sense node. The
sense node is a pole of the CM loop (20 kohm with the CMFB pair's gate, partly cancelled by the
bypass capacitors), and 32 um2 more gate there cost 2.8 deg of CM margin at fs 85 C (scratch
runs, schematic). A 100 kohm resistor in series still cost 2.1 deg.

Fix: about 300 kohm of res_high_po_0p35 between the sense node and the slow pair's gate, which
brings the cost to 0.7 deg. The slow path needs no bandwidth, so the resistor costs nothing else.

A MOS integrating capacitor wired as a diode
--------------------------------------------

In the first scratch cut of the slow path, the integrating capacitor was an NMOS with its gate and
drain both on vslow, so it conducted as a diode, and the slow node sat at 0.48 V with the output
CM 60 mV high at every corner. Fix: the capacitor is a MIM from vslow to vcmfb, which also ties
the trimmed unit's gate to vcmfb at the loop's crossover, so the unit stays a diode there.

A standard-threshold mirror that starves the slow pair
------------------------------------------------------

A pfet_01v8 mirror in the slow path would have kept the pair's drains at equal voltages. At sf
-40 C and 1.62 V its diode needs 1.19 V, which leaves the pair's drain 10 mV above its source, so
the slow loop railed and the CM error was +52 mV (scratch run). Fix: a pfet_01v8_lvt mirror,
which leaves 0.37 V or more, and a systematic offset of -0.5 to -6 mV from the unequal drain
voltages that is accepted.

The 26 dB tone error at fs 85 C
-------------------------------

At fs 85 C with vcm_in 0.45 V the 26 dB step's gain at 1 MHz was 0.48 dB below nominal, 0.02 dB
inside the mode row. The OTA's DC gain there was 448 against 1261 at tt, because the input pair
kept only 0.31 V of Vsd (Vin_cm + Vsg1 - Vgs2) and its output conductance rose to 86 uS against
39 uS at tt. A longer pair (L = 1.25 or 1.5 um) gave 1.4 to 2.5 dB more gain but cost 6.5 to
12.6 deg of differential margin through its gate capacitance (scratch runs).

Fix: stage 2 runs 400 uA a side in units of 30/0.6 um, which lowers Vgs2 and raises gm2. The
pair keeps 0.33 V, and the tone error at fs 85 C is 0.38 dB on the drawn core.

A charge dump when a Miller leg closes
--------------------------------------

An open leg was held discharged, so closing it joined a plate at the output's level to the
stage-1 node about 0.4 V lower. The output CM fell by 165 mV for 0.3 us when cca closed at tt
(code 3 to 1). Fix: an open leg is held at a copy of the stage-2 gate level through a 70 kohm
switch, and a half-size dummy on d1, gated by the leg's complement, takes back the series
switch's channel charge. The first-microsecond CM excursion is at most 19 mV at tt and the fast
corners and 23 mV at sf -40 C (schematic).

A hold level left behind by the stage-2 resize
----------------------------------------------

The hold level of the open legs was first a copy of the old stage-2 unit (20/0.5 um) fed with
17 uA. After stage 2 was resized to 30/0.6 um units at 400 uA, it sat 20 to 23 mV above d1 at
the fast corners at 20 dB, and the first-microsecond CM excursion reached 27.6 mV at ff 85 C.
Fix: the hold unit is the new stage-2 unit at about 22 uA, which leaves h within -20 to +12 mV
of d1 over the locked corners and crossings.

CI past its budget with the configurations side by side
-------------------------------------------------------

With the crossings' mode rows and the mismatch CM rows added, the first full run took 31 min
and 234 CPU minutes on eight cores (`make signoff`, 2026-12-26 01:08 UTC), against 30 min and
180. Each configuration was given every core, so sixteen ngspice runs shared eight cores, and
an hd3 run took about 1.5 times its CPU time with eight at a time. Fix: the Makefile runs the
drawn core first, then shares the cores between lesta and lesta_crossings (signoff's -j), and
the hd3 bench keeps four periods on 2 ns steps (figures within 0.01 dB). CI then took 1302 s
and 141 CPU minutes (02:12 UTC), and 1499 s and 163 CPU minutes in a second run (02:56 UTC).

Half the tap switches' fingers left floating
--------------------------------------------

The first drawing of lesta_fb joined only the gate contacts above the channel, as the core's
scripts do at l = 0.6 um. At l = 0.15 um the kit's generator puts every other finger's contact
below the channel even with botc 0, so LVS found 16 switches against 8, half of them with a
floating gate. Fix: a second metal1 strap joins the lower contacts, its via kept low over the
ring's li, and a metal3 riser ties it to the upper strap. lesta_ccsw's series switches (nf = 2)
met the same placement and join their two fingers with a poly bar.

A tap riser on a gate via
-------------------------

Each tap first climbed to its switch's source bus at the device's centre, which is where the
gate's lower via stack sits, so the metal2 riser shorted every tap net to its gate line (LVS:
port tap8 with two switch sources and four resistor ends). Fix: the riser climbs in the 1 um gap
on the switch's outer side.

Ring contacts at shared corners
-------------------------------

Resistor rows abutted on their guard rings, and tap switches abutted one another, brought two
rings' contacts 0.17 um apart at each shared corner (mcon.2), and the 8 um switch beside a 7 um
one overlapped its ring only in part ("can't abut or partially overlap between subcells").
Fix: the rows' side contacts cover 90% of the side, and the switches stand 1 um apart. In
lesta_ccsw, only devices of one height share rings, and of four abutted devices only the outer
two carry ring contacts.

A unit array that cost 3.4 deg of differential margin
-----------------------------------------------------

The first lesta_fb stacked each unit's three strips in one column, one strip a row, joined by
two 61 um metal4 lanes, with one metal3 track a link. LVS and DRC passed, but the string's inner
nodes carried 25 fF each (2 fF estimated), and the 20 dB margin at sf -40 C with 12 uA fell from
59.6 to 55.6 deg (56.2 with the lanes narrowed and the mirrored tracks kept apart; signoff sim
runs, 2026-12-26), against a
55 deg row. Fix: each unit is three strips side by side in one row, whose heads join in metal1,
and the cells' order (every segment still on the array's centre) was searched for the least
wiring (scripts/fb_array.py). The inner nodes carry 10 fF on average, and the margin there is
57.7 deg with both blocks drawn (CI run of 2026-12-26 05:54 UTC).

A parallel pair that LVS would not merge
----------------------------------------

The first searched order put the 2.5 kohm segment's parallel pair between its two single
units. LVS merges units in series and pairs in parallel, but not a unit with a pair, so the
layout kept 16 resistors against the schematic's 14. Fix: the search keeps each pair last in
its segment, where the schematic has it.

MIMs over 30 um
---------------

The kit's MIM generator draws no capacitor over 30 um: asked for 32.2 um it prints a warning and
draws a smaller one. Leg b's 2.1 pF MIMs are two 22.77 um units a side, and the schematic lists
them as drawn. xrh, 120 um of res_high_po_0p69, is four 30 um segments in series, which adds the
ends' resistance: 60.55 against 59.38 kohm at tt (2.0%, an ngspice operating point of the two
forms, 2026-12-26).

A mirrored twin placed on its own copy
--------------------------------------

In lesta_ccsw a second generator call with the same parameters reuses the first one's cell, and
Magic refused to place the outn twin where the outp one's flipped copy would overlap it exactly
("can't place a cell on an exact copy of itself"). Fix: the twin is placed directly on its
mirrored box and then flipped in place.

Small metal1 on unused gate contacts
------------------------------------

The generator's unused lower gate contacts on the l = 0.15 um devices of lesta_ccsw are 0.067
um2 of metal1, under the 0.083 um2 minimum (met1.6). Fix: each unused pad is grown to 0.29 x
0.36 um on both halves. A vdd via on a PMOS n-tap ring also stuck out 0.075 um below the ring
and left a notch to the source strap (met1.2), and moved up onto the ring. The hold level's
resistor ring on the diode's ring broke licon.2 where their widths differ, and the two stand
0.8 um apart.

A tap net split in two by the net names
---------------------------------------

The first cell-array script named each segment's last net after its tap only when it added the
element's exit, while the next element's entry had already gone under the plain name, so every
tap net came out in two pieces and LVS found the switches on one piece and the next segment on
the other. Fix: the name of the net after each element is chosen before either end joins it.

Mirrored metal4 risers on one x
-------------------------------

The risers of the cell array were first moved by 0.9 um a row in one direction. Mirroring the
outn string's wiring for the outp string flips that move, so an outp riser from the bottom row
landed on the x of an outn riser from the top row of the same column, and shorted two nets
(LVS: outp with three extra resistor ends). Fix: the move is toward the axis in the top row and
away from it in the bottom row, which stays distinct under the mirror.

The output cells simulated on their schematic
---------------------------------------------

The first run of the mode bench with the logic's output cells at transistor level printed
every row as "met on the schematic": the kit's cells came into the decks from
build/flow/lesta_ctrl_cells.spice and were not listed in the configuration, so signoff had no
layout of theirs to extract. Fix: each cell that the flow placed on an output is listed in
signoff/lesta.toml and signoff/lesta_crossings.toml with the kit's own .mag, SPICE and LEF. As
a lone analog block in a scratch configuration of kind analog, each then failed Magic's
well-tap and latch-up rules (nwell.4, LU.2, LU.3), since sky130_fd_sc_hd cells hold no taps;
listed as row cells (row = true) they are judged between the kit's taps, as the flow places
them, and passed DRC, LVS and the LEF check there (2026-12-26).

The reset bench's integrators
-----------------------------

The reset bench first counted the time with every tap open by integrating a current into a
1 F capacitor from time zero. In the operating point the logic's outputs are still unknown and
every tap is open, so the integrator's node sat at 10^24 V and the figure came out as
-1.6e9 ns. Fix: the integrating current is gated on from 12.06 us, after the changes before
the reset, and is zero in the operating point. Its first version also compared gate levels
with > and < in `let`, which ngspice reads as redirections ("ambiguous output redirect");
gt and lt stand there now. The integrators were then replaced by meas on the simulator's own
steps: a step of the integrator across a gate's edge can hide a short window, and at ss -40 C
both integrators once read exactly zero.

Slack read in the wrong unit
----------------------------

The slack report's first version printed 0.0000 ns for every slack: OpenSTA's
sta::worst_slack_cmd returns seconds, and four decimals of a slack of 22 ns in seconds are
zero. Fix: flow/report.tcl converts it with sta::time_sta_ui, and the figures agree with the
flow's own report (22.29 ns of setup slack at the slow corner in both, CI run of
2026-12-26 10:30 UTC).

The flow under a parallel make
------------------------------

The first CI run with the flow stopped at its floorplan ("No rule to make target
2_1_floorplan.sdc"): make test ran the layout and the flow side by side with make -j2, and the
OpenROAD flow's own make took the caller's job-server flags and ran its steps out of order.
Run by hand, the same script had passed. Fix: flow/run.sh starts the flow's make without
MAKEFLAGS, MFLAGS and MAKELEVEL, so it runs its steps one at a time (on two threads inside
OpenROAD); make -j2 flow on a clone then ran to the end, with the same netlist, before CI
ran again.

Output changes lost by d_cosim
------------------------------

With the reset path at transistor level, the reset bench first found tap26 closed again one
clock after reset was released at ss -40 C and ss 85 C: the flop behind it took a 1 while the
logic's next state for it was 0. A $display in the cut netlist and a meas on the bridge's node
(scratch runs) showed why: the next state fell to 0 in the same instant as the flop's output,
read back through a bridge, changed, and d_cosim never passed that change to its bridge, which
stayed at 1 (the kit's functional models give combinational gates no delay, so such a change
comes in the instant of the input change; it also swung 0, 1, 0 there). A 10 ps inertial delay
on the net lost the change too. Fix: every net from the logic into the transistor-level cells
passes an inertial delay of one unit, 1 ns, in the cut netlist (flow/export.py), as the
functional models' flops do; the gates then matched the sequence at all four corners. The mode
benches' netlist hands only flop outputs to its bridges, which change 1 ns after the clock,
and their gate check (mode_all_gates) finds no difference from the code table.

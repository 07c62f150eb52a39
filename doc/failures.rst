Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that is in
the circuits now. The figures come from operating-point and .ac runs of circuits/lesta.spice with
the common fixture, and from `signoff sim` runs of the benches on scratch copies of the circuits
at each step, all at the five locked corners. Those runs are not kept. The figures of the last
section are from the run named in the README.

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

The figures are from the run of signoff run signoff/lesta.toml named in the README.

- The noise at ss_hot is 10.77 nV/rtHz against the 10.5 budget (and the 10 stretch row). With the
  7.15 that the input and feedback resistors make there, the OTA's share is about 8.1 against
  7.7 budgeted, found by subtraction rather than by a run of its own.
- The supply current is 1.33 mA at tt against the 1.1 mA budget, because stage 2 runs 400 uA a
  side and the replica 98 uA.
- The CM loop crosses at 5.2 to 10.8 MHz rather than near 12 MHz. It was kept low for phase
  margin at ff_hot, which costs static accuracy over mismatch (see above).

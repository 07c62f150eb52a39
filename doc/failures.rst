Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that is in
the circuits now. The figures come from operating-point and .ac runs of circuits/lesta.spice with
the common fixture at the five locked corners, made with scratch decks that are not kept.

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
diode was made 7% narrower than its copies. The error is now between -7 mV and +12 mV, still above
the 10 mV budget at ff_hot.

Common-mode peaking with the first CMFB mirror
----------------------------------------------

A 20 um by 2 um PMOS mirror put about 1.2 pF on its diode node, a pole near 40 MHz, and the
common-mode response from vocm peaked by 1.2 dB at tt and 2.4 dB at ff_hot.

Fix: 10 um wide mirror devices, and an 8.5 kohm degeneration resistor in place of 7 kohm, which
moves the common-mode crossover down by about 15%.

Closed-loop gain of 19.47 dB at ff_hot
--------------------------------------

The first stage 2 ran 300 uA a side in a 40 um common-source device. Its gain is limited by the
load it drives (the 20 kohm filter, the feedback network and the 80 kohm sense resistors, 216 uS a
side), and at ff_hot the input pair has only 0.27 V of Vsd, where its output conductance doubles.
The open-loop gain fell to about 240.

Fix: stage 2 now runs 400 uA a side in an 80 um device. gm2 rises to about 4.5 mS and Vgs2 falls,
which gives the pair more Vsd at ff_hot. The gain is 19.66 dB there.

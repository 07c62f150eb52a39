Design notes
============

These notes give the figures behind the sizes: where the noise comes from, how the circuit
behaves at the crossings of the specification's ranges, what sets the output common-mode error
over mismatch, how the blocks are drawn and how the logic is hardened. Each table names the
run that made it.

Noise by block
--------------

The table gives each block's share of the output noise power at 1 MHz. It comes from
``make noise-split`` (scripts/noise_split.py) on 2026-12-25, which runs the noise bench on the
schematic at each locked corner and then ngspice's per-device noise summary over 0.99 to
1.01 MHz. The kit's resistor models report no noise of their own in that summary, so the
resistors' share is the total less every transistor. Almost all of it is the input and feedback
resistors, which set the floor (6.0 nV/rtHz at tt and 7.15 at ss_hot, referred to the input).

=========================== ======= ======= ======= ======= =======
Block                       tt      ss_cold ss_hot  ff_cold ff_hot
=========================== ======= ======= ======= ======= =======
input pair                  20.7%   17.9%   20.1%   21.0%   23.1%
stage-1 fixed loads         25.1%   21.7%   22.9%   27.2%   28.2%
stage-1 controlled loads    5.7%    5.3%    5.0%    6.7%    6.1%
tail, stage 2, CMFB, bias   0.0%    0.0%    0.0%    0.0%    0.0%
resistors                   48.5%   55.0%   52.0%   45.0%   42.5%
density, nV/rtHz            8.69    7.55    9.91    7.25    9.52
=========================== ======= ======= ======= ======= =======

The first cut gave 10.77 nV/rtHz at ss_hot, with the loads at 33% and the pair at 23%. The
loads are now L = 8 um units of 9 um (four times the gate area, for flicker, and twice the
overdrive, for their white noise), and the pair runs 436 uA rather than 280 uA. The loads are
still the largest transistor share. Their overdrive is bounded by the stage-1 node, which sits
at Vgs2 (about 0.5 V) and must leave the loads saturated at ff_hot. The tail, stage 2, the CMFB
and the replica pair on the summing nodes each give under 0.05%.

The noise at 1 MHz on the extracted blocks, from the run named in the README, is given there for
every locked corner.

Crossings
---------

signoff/lesta_crossings.toml holds ten corners beyond the locked five, with the
specification's limits on noise, gain, bandwidth, both phase margins, HD3, the transient gain
and the start-up error, on the extracted core with lesta_fb and lesta_ccsw as schematics. The
figures are from the CI run of 2026-12-25 20:05 UTC (SIGNOFF PASS) and are at
20 dB. HD3 is at 400 mVpp and 1 MHz, CM is the output common-mode error after power-up, and the
bias current is 10 uA unless the corner names it.

========================== ====== ===== ===== ====== ====== ====== =====
Corner                     noise  gain  BW    pm_dm  pm_cm  HD3    CM
                           nV     dB    MHz   deg    deg    dBc    mV
========================== ====== ===== ===== ====== ====== ====== =====
fs_hot                     9.79   19.71 28.6  66.0   50.9   -92.6  2.6
sf_cold                    7.47   19.88 36.0  61.0   61.6   -102.5 2.8
ss_cold_high_supply        7.50   19.87 35.7  60.5   63.3   -104.5 2.2
ff_hot_low_supply          9.57   19.79 30.6  64.9   53.3   -93.0  1.6
ss_cold_low_rc             7.01   19.86 43.1  61.9   53.1   -99.0  2.6
ff_hot_high_rc             10.18  19.82 25.3  63.9   61.4   -98.4  4.9
sf_cold_bias_high (12 uA)  7.26   19.89 41.2  57.9   60.7   -106.4 6.3
fs_hot_bias_high (12 uA)   9.36   19.73 33.2  63.4   51.5   -96.4  12.5
ff_cold_bias_high (12 uA)  6.99   19.84 45.9  60.2   55.8   -104.3 3.3
ss_hot_bias_low (8 uA)     10.44  19.87 22.4  65.8   61.1   -92.9  2.1
========================== ====== ===== ===== ====== ====== ====== =====

The stretch row (10 nV/rtHz) is missed at two crossings: 10.18 at ff 85 C with the resistors
high, where the resistor floor is highest and the pair hot, and 10.44 at ss 85 C with 8 uA of
bias, where gm1 is least. It gates nothing, and the configuration prints it.

The CM loop keeps the least margin at fs 85 C (50.9 deg at 1.62 V and 51.5 deg with 12 uA). The
extracted wiring costs 4.5 deg there against the schematic, and the 7.5 kohm degeneration
(below) cost 2.8 deg at ff_hot on the schematic.

The fs 85 C crossing first gave 18.99 dB of gain, with 0.185 V across the input pair. Stage 2
now runs at a lower current density (16 lvt units of 20/0.5 a side at 300 uA), so Vgs2 is about
0.52 V and the pair keeps 0.33 V. The gain there is 19.71 dB and HD3 -92.6 dBc.

The bias current at 12 uA first collapsed the circuit at sf -40 C (doc/failures.rst). With the
replica pair's gates on the summing nodes, the output common-mode error at 12 uA is 6.3 mV at
sf -40 C and 12.5 mV at fs 85 C. The latter is the largest figure of the start-up row anywhere.
The replica's load diodes sit at Vds = vbl (0.86 V) while the real fixed loads sit at the
stage-1 node (0.53 V), so the 34 fixed loads carry 0.7% less than their diodes, about 3 uA at
12 uA of bias, which the CM loop must absorb. It first gave 21.2 mV there. Three changes were
tried on a scratch copy, each with the startup bench at the crossing and at every locked corner
(schematic, signed error):

- Fixed loads 0.67% wider (9.06 um) gave -1.3 mV at the crossing, but moved every locked
  corner up by about 16 mV (+14.4 mV at tt and ff_hot), which the spread over mismatch at tt
  (-19.2 to +16.7 mV) cannot take.
- Fixed loads 0.22% wider (9.02 um) gave -14.5 mV at the crossing and +3.9 mV at tt, but the
  mismatch samples at tt then reached +22.0 mV.
- A 5 kohm degeneration resistor in the CMFB, for more DC gain in the CM loop, gave -14.9 mV at
  the crossing and cut the static error by about 30% at every corner, but left 52.7 deg of CM
  margin at ff_hot before extraction.

The circuit keeps 7.5 kohm, between the two (-18.0 mV at the crossing), and the fixed loads
are 0.25% shorter than their diodes (L = 7.98 um), which centres the nominal error at the
locked corners at -3.6 to +3.9 mV (schematic) instead of -9.8 to +0.2 mV. Together they give
12.5 mV at the crossing on the extracted core. A replica whose load
diodes sit at the stage-1 node's voltage (a level shift below vbl) would remove the 0.7% at its
cause.

Gain steps
----------

Each feedback string is 20 kohm of 1 kohm units from its output to the 26 dB tap, with taps at
2.5, 5 and 10 kohm. One tap switch a step joins its tap to the summing node, where only the
feedback current flows, so the switch's Ron adds to Rf alone and its nonlinearity sees no
signal swing. The units past the closed tap hang on the summing node and carry no current. At 8
and 14 dB the loop's feedback factor is larger, so lesta_ccsw adds Miller capacitance to hold
the crossover near the 20 dB step's. The switches of the legs sit at the stage-1 end, whose
voltage (about 0.5 V) gives them the most gate drive. An open leg is held at a copy of the
stage-2 gate level (below), so closing it moves almost no charge.

The taps, the switches and the larger units moved the 20 dB figures as below. The first column
is the first release's sign-off run (2026-12-25 16:00 UTC), the second the CI run named in the
README, both on the extracted core with the feedback network as a schematic, worst over the five
locked corners.

=============================== ================== ==================
Row                             first release      with the steps
=============================== ================== ==================
gain, dB                        19.75 ff_hot       19.78 ff_hot
bandwidth, MHz                  24.2 ss_hot        27.4 ss_hot
pm_dm, deg                      69.6 ff_cold       61.1 ss_cold
pm_cm, deg                      52.7 ff_hot        52.6 ff_hot
noise at 1 MHz, nV/rtHz         9.92 ss_hot        9.92 ss_hot
hd3, dBc                        -94.7 ff_hot       -94.7 ff_hot
cmrr, dB                        57.4 ss_cold #24   68.4 ff_hot #9
idd at tt, mA                   1.344              1.344
pm_dm at the crossings, deg     67.4 ff_cold 12 uA 57.9 sf_cold 12 uA
=============================== ================== ==================

The differential margin fell by 5 to 10 deg at every corner, most at the cold ones, and the
bandwidth rose by 10 to 15%. The summing nodes now carry the four tap switches' drains and the
body capacitance of a string with about four times the first release's resistor area. Together
with Rf and Ri that capacitance puts a pole in the feedback factor, which peaks the closed loop
and costs margin, as the figures show. The split between switches and string was not run. The
larger units halve the ratio mismatch, and the worst CMRR sample at 20 dB rose by 11 dB. The
least differential margin anywhere is now 57.9 deg at sf -40 C with 12 uA, 2.9 deg above the
row.

The other steps at the crossings, from the same run, are below (gain, bandwidth, both margins,
noise at 1 MHz, HD3 at 400 mVpp and 1 MHz, and the DC output CM error, in the units above).
The 8 dB step has the worst HD3, because each output drives Rf and Ri (3.5 kohm) into the
source and sources about 130 uA of DC through them, which the CS devices give up. Its CM error
is largest at sf -40 C with 12 uA, where the OTA inputs sit highest and the tail has the least
headroom. The 26 dB step has the least bandwidth and, at fs 85 C, a gain 0.035 dB inside its
row, from the least loop gain of any step at the corner with the least DC gain.

========================== ===== ===== ===== ===== ===== ====== =====
8 dB                       gain  BW    pm_dm pm_cm noise HD3    CM
========================== ===== ===== ===== ===== ===== ====== =====
fs_hot                     7.77  27.2  69.8  76.2  11.93 -65.6  3.8
sf_cold                    7.86  28.5  76.6  69.3  8.97  -82.5  8.0
ss_cold_high_supply        7.85  28.9  76.0  82.2  8.99  -83.5  1.4
ff_hot_low_supply          7.77  28.9  69.2  78.3  11.67 -65.9  4.7
ss_cold_low_rc             7.85  38.4  70.7  72.7  8.50  -73.0  4.3
ff_hot_high_rc             7.82  21.2  74.4  81.7  12.28 -77.3  2.7
sf_cold_bias_high (12 uA)  7.87  33.0  77.1  62.0  8.70  -89.7  16.1
fs_hot_bias_high (12 uA)   7.80  31.0  70.4  76.0  11.34 -75.2  13.1
ff_cold_bias_high (12 uA)  7.81  42.1  69.8  78.8  8.46  -78.5  2.2
ss_hot_bias_low (8 uA)     7.86  18.7  74.5  81.1  12.64 -70.4  0.5
========================== ===== ===== ===== ===== ===== ====== =====

========================== ===== ===== ===== ===== ===== ====== =====
14 dB                      gain  BW    pm_dm pm_cm noise HD3    CM
========================== ===== ===== ===== ===== ===== ====== =====
fs_hot                     13.78 28.0  68.8  66.0  10.49 -84.0  2.8
sf_cold                    13.88 32.4  69.8  70.2  7.97  -96.0  4.0
ss_cold_high_supply        13.87 32.3  69.3  75.6  8.00  -97.4  1.9
ff_hot_low_supply          13.80 29.7  68.2  68.4  10.27 -84.2  2.5
ss_cold_low_rc             13.87 41.0  67.3  66.7  7.51  -90.2  3.1
ff_hot_high_rc             13.83 23.2  70.1  74.3  10.88 -91.6  4.2
sf_cold_bias_high (12 uA)  13.88 37.7  68.4  66.9  7.73  -101.5 8.5
fs_hot_bias_high (12 uA)   13.80 32.6  67.3  66.1  10.01 -90.3  12.5
ff_cold_bias_high (12 uA)  13.83 44.2  65.9  70.3  7.48  -95.8  3.0
ss_hot_bias_low (8 uA)     13.88 20.4  71.2  74.0  11.17 -85.3  1.5
========================== ===== ===== ===== ===== ===== ====== =====

========================== ===== ===== ===== ===== ===== ====== =====
26 dB                      gain  BW    pm_dm pm_cm noise HD3    CM
========================== ===== ===== ===== ===== ===== ====== =====
fs_hot                     25.56 13.5  75.5  52.0  9.45  -93.0  2.6
sf_cold                    25.86 19.8  67.3  64.5  7.22  -101.9 2.4
ss_cold_high_supply        25.85 19.7  67.0  64.0  7.25  -104.5 2.3
ff_hot_low_supply          25.73 14.6  73.7  53.9  9.22  -94.1  1.2
ss_cold_low_rc             25.84 21.6  70.3  54.6  6.76  -100.1 2.4
ff_hot_high_rc             25.76 13.0  71.1  62.2  9.83  -98.3  5.2
sf_cold_bias_high (12 uA)  25.87 24.0  64.1  65.1  7.02  -104.8 5.6
fs_hot_bias_high (12 uA)   25.58 16.4  73.3  53.1  9.04  -95.1  12.6
ff_cold_bias_high (12 uA)  25.82 23.9  68.9  56.5  6.74  -105.0 3.5
ss_hot_bias_low (8 uA)     25.82 11.1  72.6  61.6  10.06 -93.3  2.4
========================== ===== ===== ===== ===== ===== ====== =====

The mode benches run lesta_ctrl in d_cosim with the whole circuit at the five locked corners.
Between them they make all twelve changes of code under a 1 MHz tone. The largest gain error
from 2 us after a change is 0.32 dB (ff_hot), the largest CM deviation from 1 us after a change
3.2 mV (ff_hot), and the switch gates match the code table at the end of every window.

Closing the steps before drawing
--------------------------------

The figures in this section come from scratch decks of circuits/lesta.spice on the schematic,
run with the kit's models at the corners named (2026-12-25, not kept), unless a line names a
signoff run.

**Output common mode at 12 uA.** Operating points of every branch at 10 and 12 uA, at 8 and
20 dB, show which current stops tracking. The pair current over the replica tail moves by at
most 0.4% (sf -40 C, 8 dB) and the fixed loads over their diodes by less than 0.1%. The CMFB
branch moves by 2%: at fs 85 C with 12 uA its split tails lose 0.8% against their diode (Vds
0.23 V against 0.71 V, near their Vdsat), and the 1:3 PMOS copy loses 1.1% (Vsd 0.74 V against
the diode's 0.97 V). The CM loop turns that into about 10 mV. The mismatch ranking at sf -40 C
with 12 uA and 8 dB (30 samples, the kit's mismatch in one block at a time) gives a sigma of
6.5 mV for the bias and replica block, 6.3 mV for the CMFB, 4.5 mV for stage 1 and nothing for
stage 2 and the feedback network, so no single block can be mended to reach 20 mV.

Three attempts on the main path alone, each at the two 12 uA crossings over 30 samples:

=============================================== ============ ============= ==============
Attempt                                         sf -40 C,    fs 85 C,      pm_cm at
                                                8 dB, worst  8 dB, worst   fs 85 C
=============================================== ============ ============= ==============
as built (first cut)                            -39.3 mV     -28.1 mV      55.2 deg
CMFB tails and their diode twice as wide        -39.0 mV     -23.4 mV      54.6 deg
CMFB PMOS mirror 1.5 times as wide              -35.0 mV     -20.9 mV      52.5 deg
both, the mirror twice as wide                  -33.7 mV     -14.2 mV      49.8 deg
=============================================== ============ ============= ==============

The error is the current that the controlled loads must absorb over the CM loop's
transconductance, and that transconductance is pinned by the CM crossover (at most 15 MHz) and
its margin. So the CMFB gained a slow integrating path, reviewed first (doc/design_review.rst,
K rows): a weak-inversion pair compares the sense node with vocm and integrates on a 1.5 pF MIM
from vslow to vcmfb, and vslow drives the gate of one of the six vcmfb diode units. Above the
slow path's crossing near 0.1 MHz the capacitor ties that gate to vcmfb, so the unit is still a
diode to the CM loop. Below it the pair trims the unit until the sense node equals vocm within
the pair's own offset. On the schematic the static error is -6 to +0.5 mV at every locked corner
and crossing, at 8 and 20 dB alike, with a sigma of 1.3 mV over 30 samples. The path costs
0.7 deg of CM margin at fs 85 C, and the output CM after power-up settles within 0.2 mV of its
final value by 20 us at ss 85 C with 8 uA.

**CM margin at fs 85 C.** Adding 50 fF to one node at a time (26 dB, schematic) cost 2.5 deg on
the sense node, 1.9 deg on c2 (the CMFB's vocm-side diode), 0.4 deg on vcmfb or a CMFB source
and nothing on c1. The sense node (20 kohm with the CMFB pair's gate, partly cancelled by the
bypass capacitors) and c2 are the poles that cost the margin, and the extracted wiring on them
takes 4.3 deg more than the schematic. Larger bypass capacitors (up to about 200 fF) gave back
only 0.3 deg.

**DC gain at the hot fast corners.** At fs 85 C the OTA's DC gain was 448 (tt 1261): the input
pair keeps only 0.31 V of Vsd there and its output conductance (86 uS) limits stage 1 to a gain
of 22. The 26 dB tone error at 1 MHz, from .ac at the mode bench's tone, was 0.477 dB.

=============================================== ============ ============ ==============
Change                                          26 dB error  26 dB error  pm_dm at
                                                fs 85 C      fs 85 C,     sf -40 C,
                                                             12 uA        12 uA
=============================================== ============ ============ ==============
as built (first cut)                            0.477 dB     0.447 dB     58.1 deg
input pair at L = 1.25 um (gain 529)            not run      not run      51.6 deg
input pair at L = 1.5 um (gain 599)             not run      not run      45.5 deg
common-source units of 30/0.75 um               0.405 dB     0.377 dB     56.6 deg
stage 2 at 400 uA in 21 units of 20/0.5 um      0.404 dB     0.382 dB     59.3 deg
stage 2 at 400 uA, units of 30/0.6 um (built)   0.373 dB     0.356 dB     59.3 deg
stage 2 at 400 uA, units of 40/0.6 um           0.336 dB     0.318 dB     59.4 deg
=============================================== ============ ============ ==============

Stage 2 now runs 400 uA a side (PMOS sources at L = 0.75 um from the L = 1 um reference) in 16
common-source units of 30/0.6 um. Vgs2 falls, so the pair keeps 0.33 V at fs 85 C, and gm2 and
the output pole rise, which also gives 1.2 deg of differential margin. The 40 um units would
have made the array a third taller for 0.04 dB more. The drawn core gives 0.380 dB at fs 85 C and
0.362 dB there with 12 uA (mode bench, extracted core), and the supply current at tt rises from
1.344 to 1.654 mA.

**Summing-node capacitance.** At sf -40 C with 12 uA and 20 dB (schematic, pm_dm 58.1 deg) the
three open tap switches cost 2.3 deg, the 10 kohm of string beyond the closed tap 1.7 deg and
the closed switch 0.4 deg; the replica pair's gates, which also sit on the summing nodes, cost
3.6 deg. The rest of the 9.3 deg lost against the first release at that crossing comes from the
larger units along Rf. At ss 85 C and 1.62 V the switches' Ron was 23.7, 40.9, 75.4 and 144.6
ohm against 1% budgets of 25, 50, 100 and 200 ohm, so the three smaller switches now are 56, 28
and 14 um (47, 86 and 165 ohm), which gives back 0.1 to 0.2 deg.

**Holding the open legs.** An open leg is held at h, the gate-source voltage of one stage-2
unit fed with about 22 uA from vdd, through a 70 kohm NMOS (36 to 136 kohm over the corners)
gated by the leg's complement. Each series switch has a half-size dummy on d1 gated by the
complement, which takes back the channel charge that the switch leaves on d1 at an edge. At 20
dB, h sits within -20 mV (ss 85 C) to +12 mV (ff -40 C) of d1. The first-microsecond excursion of
the output common mode after a change, 165 mV at tt in the first cut, is now at most 12.3 mV at
tt, 18.9 mV at ff 85 C, 17.1 mV at ff -40 C and 23.2 mV at sf -40 C (schematic, both mode
benches). The largest are the changes that open or close both legs on one clock next to a tap
swap, whose own switch charge gives about 12 mV at tt; at sf -40 C the tap's own step of the
summing nodes' common mode is larger (below).

**The closing runs.** The figures below are of `make signoff` on a clean clone of the branch
with the slow path drawn (2026-12-26 01:08 UTC, the extracted core with the schematic network
and legs), and of `make mode-crossings` on the same clone, unless a line names another run.

- Output CM error over 30 fixed-seed samples at the two 12 uA crossings (rows
  step8_cm_error_mismatch and cm_error_mismatch, at most 20 mV): 4.5 and 4.4 mV at sf -40 C,
  7.4 and 7.4 mV at fs 85 C, at 8 and 20 dB. The first cut's worst was 35.1 mV (sf -40 C, 8 dB,
  extracted core). Without mismatch the error is 0.3 to 5.7 mV at every corner, crossing and
  step, largest at ff 85 C with res and cap high.
- The aim of 15 mV in every sample of startup_mismatch is met: 9.4 mV at most (ff_hot,
  sample 11).
- The aim of 55 deg of CM margin is met at 8 and 14 dB (57.8 deg at least, sf -40 C with
  12 uA) and missed at 20 and 26 dB: 51.4 and 52.8 deg at fs 85 C, 51.7 and 53.5 with 12 uA,
  53.8 and 54.6 at ff_hot, 53.7 at ss -40 C with res and cap low and 54.1 at ff 85 C at 1.62 V
  (20 dB). Its cost is the sense node and c2 (above); one attempt, larger bypass capacitors,
  gave back 0.3 deg. It stays on signoff/pending.
- The mode rows at the crossings in CI: the largest gain error is 0.381 dB at fs 85 C and
  0.361 dB there with 12 uA, both at 26 dB, which meets section 3's 0.4 dB; 0.149 dB at
  sf -40 C. The CM deviation from 1 us on is at most 2.6 mV (mode) and 3.5 mV (mode_all) at
  sf -40 C, and the gates match the code table in every window.
- The first-microsecond excursions, printed without a row: the output CM reaches 24.9 mV
  (mode) and 27.1 mV (mode_all) at sf -40 C, 17.7 mV at fs 85 C and 15.3 mV at ff_hot; the
  differential output 61.7 mV at most (tt, mode_all). The aim of 20 mV is missed at sf -40 C.

`make mode-crossings` ran both mode benches at the other seven crossings (4 min 36 s on eight
cores). Every row that the benches feed is met there:

=============================== ========== ========== =========== ===========
Crossing                        mode gain  mode_all   CM from     CM in the
                                error, dB  gain, dB   1 us, mV    first us, mV
=============================== ========== ========== =========== ===========
ss -40 C, 1.98 V                0.153      0.153      0.06        8.9
ff 85 C, 1.62 V                 0.254      0.254      0.65        14.5
ss -40 C, res and cap low       0.157      0.157      0.75        8.3
ff 85 C, res and cap high       0.236      0.236      0.60        9.8
sf -40 C, 12 uA                 0.136      0.136      6.40        53.4
ff -40 C, 12 uA                 0.184      0.184      0.22        12.3
ss 85 C, 8 uA                   0.183      0.183      0.70        8.8
=============================== ========== ========== =========== ===========

At sf -40 C with 12 uA the first-microsecond excursion reaches 44.4 mV (mode) and 53.4 mV
(mode_all), largest at the changes to and from 8 dB (3 to 0: 53.4 mV, 2 to 0: 48.9 mV, 0 to 3:
48.4 mV), and the deviation from 1 us on is 6.4 mV of the row's 20. The cause is the tap
change, largest at the 8 dB tap, more than the legs. The mode_all deck of that run, copied with
the common modes of d1 and of the legs' nodes, vcmfb and vslow saved (2026-12-26, not kept),
shows at 3 to 0: closing both legs moves the output CM by 7 mV, as the legs' nodes step 18 mV
from h to d1 (an operating point there, the cm_error deck without mismatch, puts h 10.8 to
18.3 mV below d1 over the steps, against 1.2 to 10.1 mV with 10 uA). A clock later tap8 closes beside tap26 and the summing nodes' common mode, Vcm_in +
(vocm - Vcm_in) Ri / (Ri + Rf), rises by 83 mV (68 mV from 20 dB), which takes Vsd from stage
1's tail: d1's common mode falls 16 mV and the output's rises 52 mV, and the CM loop takes it
back within about 150 ns (the tail's current was not saved). At 0 to 3 and 2 to 0 the output CM
moves 46 and 48 mV at the clock where tap8 opens or closes; opening both legs then adds about
30 mV at 0 to 3. The same step, smaller, follows every tap change (42 mV at the summing nodes
between 14 dB and 8 or 26 dB, 27 mV between 14 and 20 dB), which fits 34.5 mV at 0 to 1, 26.1
mV at 1 to 3 and 20.5 mV at 2 to 1 there. What outlasts the first microsecond (6.4 mV) is the
slow path trimming vslow by 24 mV to the 8 dB step's own static error, slowly, as finding K4
expects. A cure belongs in stage 1's tail (more output resistance at low Vsd) or in the
replica's speed, inside lesta_core with no port changed; it is not attempted here. This stays
on signoff/pending (mode_first_us_cm_aim).

**CI time.** The first full run of this issue's circuit (`make signoff`, 01:08 UTC, whose
model bench stopped at a missing scipy on that shell) took 31 min and 234 CPU minutes on eight
cores, with the three configurations side by side and each given every core. The hd3
bench now keeps four periods from 3.9 us on 2 ns steps (80 s against 189 s a run at ff_hot,
figures within 0.01 dB at the ten crossings and every step), and the Makefile runs the drawn
core's configuration first and then shares the cores between the two long ones, so that no
more ngspice runs than cores are under way. The CI run of 2026-12-26 02:12 UTC on a clean clone
with an empty HOME then took 1302 s and 141 CPU minutes (lesta_core 2 min, then lesta_crossings
14 min on three cores beside lesta's 20 min on five). A second CI run at 02:56 UTC, of a commit
that changed only documents and signoff/pending, took 1499 s and 163 CPU minutes on the same
machine (lesta 23 min); the spread between the two was not looked into.

Output common mode over mismatch
--------------------------------

The CM loop turns each microampere that the controlled loads must absorb into several
millivolts of output common-mode error (about 10 mV with the first cut's 10 kohm degeneration),
so ratio mismatch between the tail, the replica and the CMFB branch dominates. The ranking below
comes from 30 fixed-seed samples of the startup bench at tt on the schematic, with the kit's
mismatch switched off in every block but one (a subcircuit parameter mismatch_factor = 0), on a
scratch copy of the circuits with the bench printing the signed error. Run 2026-12-25, with the
circuit as built.

================================== ======= ===================
Blocks with mismatch               sigma   range, mV
================================== ======= ===================
all                                9.13    -10.8 to +19.4
bias and replica only              5.45    -8.3 to +14.3
CMFB only                          4.83    -5.7 to +13.2
stage 1 only                       3.95    -6.7 to +11.1
stage 2 only                       0.02    +3.5 to +3.6
================================== ======= ===================

The row startup_mismatch draws 30 fixed-seed samples at each of the five locked corners. In
the first cut's sign-off run, on the extracted core, the worst sample was 18.2 mV at tt, 16.3 at
ss_cold, 15.1 at ss_hot, 18.3 at ff_cold and 17.3 at ff_hot, with an rms error of 7.0 to 7.6 mV,
so about 1% of parts would have exceeded 20 mV at a corner. The ranking above is of that
circuit. With the slow integrating path (section "Closing the steps before drawing") the same
samples give at most 7.2 mV at tt, 4.8 at ss_cold, 6.3 at ss_hot, 8.5 at ff_cold and 9.4 at
ff_hot, with an rms error of 1.8 to 5.8 mV, most of it the slow pair's static error at the fast
corners (make signoff on a clean clone, 2026-12-26 01:08 UTC). The row judges its fixed
samples, not a yield. The schematic draws other numbers for the same seeds.

The worst sample fell from 68 mV in the first cut through five changes, all at tt on the
schematic: a whole tail unit as the replica tail (38 mV), L = 2 tail units with a three-unit
replica (24.4 mV), the replica pair's gates on the summing nodes (19.2 mV), the 7.5 kohm
degeneration (15.8 mV), and the centring of the fixed loads. The last moved the nominal error
by +4.7 mV at tt and ss_cold and +6.2 mV at ss_hot. Before it, the first widening of the row to
every corner had found 26.8 mV at ss_cold and 28.0 mV at ss_hot on the schematic, and 21.1 and
21.4 mV on the extracted core; after it the schematic's worst at tt is 19.4 mV.

Layout
------

lesta_core is drawn by layout/lesta_core.tcl, which places the four blocks as subcells on one
vertical axis (x = 0) and wires them with short metal2 and metal3 runs. Each block has its own
script, which places the kit's device generators and wires them. The bias block sits above
stage 1, so the replica pair and the real pair share the summing nodes over a few microns.
The CMFB sits between the stages, and stage 2 with its Miller capacitors is at the bottom.
vdd and vss run on metal4 straps at the two sides. The cell is 45501 um2.

The matching choices are made in the block scripts, where comments say so:

- The input pair is a cross-coupled quad of four 200/1 units in one n-well on the tail, with
  two-finger dummies at the row ends (lesta_stage1.tcl, "Place the input pair"). Its drains
  join their trunks through links of equal length in mirror image.
- The tail units lie in rows either side of the axis, and the load units alternate d1p and d1n
  along each row, with the controlled units in the middle of the last row.
- The replica's three tail units are the stage-1 unit drawn the same way, with their centroid
  on the axis, and the replica pair devices on xp and xn are mirror images (lesta_bias.tcl).
- Stage 2, its nulling resistors and the two Miller capacitors are drawn as mirror halves by
  the same procedures (lesta_stage2.tcl).
- The CMFB pair, its tails, its PMOS diodes and copies (with end dummies) and its sense
  resistors are mirrored about the axis (lesta_cmfb.tcl).

Extraction (signoff extract, 2026-12-25) puts these capacitances on the main nets:

============ ============ ============================================
Net          fF           Note
============ ============ ============================================
xp, xn       112.1, 112.1 pair and replica gates' wiring
d1p, d1n     217.3, 218.1 stage-1 nodes, into the Miller loop
outp, outn   190.6, 190.6 beside the 2 pF load
tail         589.2        the pair's well on the tail
vbp          709.8
============ ============ ============================================

lesta_fb (layout/lesta_fb.tcl, 22754 um2) is three rows of 53 res_high_po_2p85 strips,
abutted on their guard rings, with the tap switches above them. Each unit is a cell of three
strips side by side whose heads join in metal1; cell j of a row spans columns 3j - 1 to 3j + 1,
and Ri's strips hold the middle three columns. The matching is set in the script's table and
checked by it when it runs:

- Every segment of the outn string (2.5, 2.5, 5 and 10 kohm) has its cells' centroid on the
  array's centre in both axes. Ri of each side is one strip in each row of the middle columns,
  with its column sum zero, so each tap's Rf/Ri shares that centroid.
- The outp string is the mirror image of the outn string, and the xn side's Ri is the xp side's
  turned by 180 degrees, so both sides share the centroid too. The three strips on the middle
  block's diagonal, cells -2 and +2 of the middle row and the rows' end columns are
  dummies.
- Among the orders that keep every centroid, scripts/fb_array.py searched for the least wiring
  (fixed seeds). Links between neighbouring cells of a row are metal1 bars, and the rest run in
  metal4 to one metal3 track a net, in the mirror image for the outp string.
- The tap switches stand in mirrored rows on the summing-node side, the widest next to the axis.
  Each summing node gathers its Ri strips through metal2 lanes of equal length (one strip a row
  on each side) and reaches its drain bus by a riser of mirrored length.

lesta_ccsw (layout/lesta_ccsw.tcl, 5880 um2) is drawn in two halves mirrored about the axis of
stage 2: each leg's MIM and nulling resistor, its series switch, charge-cancelling dummy and hold
switch on the outp half, their mirror images on the outn half, and the hold level's diode and
resistor with the complements on the axis. Leg b's MIMs are two 22.77 um units a side (the
generator's limit is 30 um).

The extraction of both blocks (signoff extract, 2026-12-26) against the wire loads that their
schematics carried before they were drawn:

=================== ============= =========== ===========================================
Net                 extracted, fF estimate, fF Note
=================== ============= =========== ===========================================
xp, xn              62.6, 63.3    10          9.7 and 11.4 to ground; 21 to t8 through s8
string inner nodes  10.4 mean     2           23.4 at most
t8p, t14p, t20p     45.4, 34.4,   2           with each open switch's drain-source
                    21.6                      coupling to xp
outp, outn (fb)     9.1, 9.1      10
d1p, d1n (legs)     13.0, 13.0    none        3.7 to ground, the rest to each leg's k net
map, mbp            74.1, 118.9   5           14.3 and 23.8 to ground, the MIM's plate
h                   13.2          5           7.5 to ground
open_a, open_b      23.0, 20.5    5           9.3 and 10.0 to ground
=================== ============= =========== ===========================================

**What drawing moved.** The rows with the least margin before lesta_fb and lesta_ccsw were
drawn (CI run of 2026-12-26 02:12 UTC, the extracted core with the schematic network and legs;
the 8 dB HD3 at fs 85 C from `signoff sim` on that commit, 2026-12-26) and after (CI run of
2026-12-26 05:54 UTC, every block extracted):

================================================ ============== ============== =========
Row                                              before         after          limit
================================================ ============== ============== =========
26 dB gain at 100 kHz, fs 85 C                   25.67 dB       25.67 dB       >= 25.52
26 dB tone error, mode bench, fs 85 C            0.381 dB       0.376 dB       <= 0.5
pm_dm at 20 dB, sf -40 C with 12 uA              59.6 deg       57.7 deg       >= 55
pm_cm at 20 dB, fs 85 C                          51.4 deg       51.5 deg       >= 50
8 dB HD3 at 400 mVpp and 1 MHz, fs 85 C          -83.6 dBc      -83.4 dBc      <= -60
8 dB CMRR, worst of 30 samples at five corners   55.6 dB        51.5 dB        >= 50
output CM error over mismatch, 12 uA crossings   7.40 mV        7.40 mV        <= 20
================================================ ============== ============== =========

No row is lost. The differential margin falls by 1.9 deg at its worst crossing: the string's
inner nodes carry about 10 fF of wiring each against the 2 fF estimated, and a run that raised
each unit's link load in the schematic from 2 to 22 fF had cost 4.9 deg there (2026-12-26). The
first drawing of lesta_fb, with each unit's strips stacked in one column, cost 3.4 deg and was
redrawn (doc/failures.rst). The 8 dB CMRR's worst sample is sample 17 at every corner, 51.5 to
52.1 dB; its next worst is 59 dB. The same seeds on the schematic of every block give 51.8 dB at
tt (sample 19) against 52.0 dB on the layout (sample 17, `signoff sim`, 2026-12-26), so the
worst sample is of the same size on the schematic at tt, and the step from 55.6 dB follows how
the seeds fall on the devices of the netlist that is simulated. The row keeps 1.5 dB over the
worst of its 150 samples. The legs' extracted capacitance is 4.7% above the schematic's (3.548
against 3.388 pF at tt, bench ccsw_rz), which lowers the crossover at 8 and 14 dB: the 8 dB
margin at sf -40 C with 12 uA rose from 79.6 to 80.6 deg.

`make mode-crossings` on the clone of that run, after it (2026-12-26 06:13 UTC, 5 min 34 s on
eight cores), meets every row that the mode benches feed at the seven other crossings:

=============================== ========== ========== =========== ===========
Crossing                        mode gain  mode_all   CM from     CM in the
                                error, dB  gain, dB   1 us, mV    first us, mV
=============================== ========== ========== =========== ===========
ss -40 C, 1.98 V                0.148      0.148      0.06        8.9
ff 85 C, 1.62 V                 0.249      0.249      0.67        13.5
ss -40 C, res and cap low       0.153      0.153      0.75        7.5
ff 85 C, res and cap high       0.229      0.229      0.63        10.2
sf -40 C, 12 uA                 0.131      0.131      6.46        52.6
ff -40 C, 12 uA                 0.181      0.181      0.21        11.9
ss 85 C, 8 uA                   0.176      0.176      0.71        9.3
=============================== ========== ========== =========== ===========

In CI the first-microsecond CM excursion is 23.9 mV (mode) and 26.1 mV (mode_all) at sf -40 C,
16.9 mV at fs 85 C and 15.1 mV at ff_hot, against 24.9, 27.1, 17.7 and 15.3 mV before drawing.

The logic hardened
------------------

``make flow`` runs lesta_ctrl from its RTL through the kit's stock OpenROAD flow on sky130hd
(flow/config.mk, Yosys's slang reader for the SystemVerilog). A block of a few dozen cells
needs a fixed die, so the die is 100 by 100 um with 80 um of core, where the stock power grid
finds room for its straps. The flow repairs and reports at two corners, ss 100 C 1.60 V and
ff -40 C 1.95 V, the kit's Liberty nearest outside the amplifier's 1.62 to 1.98 V and -40 to
85 C. The SDC (flow/constraint.sdc) holds:

- clk at 20 MHz with 0.25 ns of uncertainty, and a 5% derate on every delay, early and late;
- gain[1:0] and rst_n from a dfxtp_1 on the same clock: 1.1 ns late (its clock-to-output at
  the slow corner, rounded up, and 0.5 ns of wire) and 0.15 ns early (at the fast corner,
  rounded down, with no wire);
- each output loaded with its switches' gates, from W.L.Cox (8.4 fF/um2) and the overlaps
  with 20 fF of wire: 0.50 pF on tap[0] (tap8), 0.22, 0.12 and 0.07 pF on tap[1] to tap[3],
  0.10 pF on each of cc[1:0];
- every output required within half a clock of its edge, since the sequence keeps one clock
  between switch actions.

The routed block of the CI run below holds 15 flops, since Yosys recodes the two-bit step counter one-hot in three:
11 dfrtp_1 and 4 dfstp_1, the ones that reset sets (tap20's, the upper bits of the code and
its target, and the idle step's). It also holds 22 buffers of the flow's repairs (among them 12
dlygate4sd3_1 of the hold repair, on short paths from the inputs and from flops) and three
clock buffers. flow/report.tcl reads the routed database with each corner's Liberty alone
and the extracted SPEF, and the bench flow_reports prints its figures with the router's:

=================================================== ============ ============
Figure (bench flow_reports, CI run of 2026-12-26    slow         fast
10:30 UTC on 0bd000f)
=================================================== ============ ============
worst setup slack, ns                               22.29        23.87
worst hold slack, ns                                0.504        0.094
=================================================== ============ ============

The router left no DRC violation and no antenna violation, and the routed block has no slew,
capacitance or fanout violation at either corner. The worst setup path ends at the output
tap[2], which must move within half a clock; the worst hold path is from gain[1:0] into the
target flops (from gain[0]) at the fast corner. The flow's hold repair after the clock tree
left 0.105 ns there against the 0.1 ns asked of it, and the routed parasitics take it to
0.094 ns; the flow's own report, with both corners loaded in one session, gives 0.091 ns.

The self-checking bench of the logic also runs on the flow's final netlist, every cell with
the kit's functional Verilog model and a unit delay (bench logic_gates): no failure in 8763
checks, as on the RTL. The reset test
stays on the RTL alone: its checks start the instant that reset falls, which a netlist with
gate delays cannot meet (21 of 45710 checks see unknown outputs in the first 2 ns at the
netlist, from a run of 2026-12-26 in Icarus); the reset at transistor level is the reset bench
below.

**The output cells at the switches.** The flow put a one-input buffer on each output:

=========== ====== ================================ =========================================
Port        Gate   Cell                             In the flow's netlist
=========== ====== ================================ =========================================
tap[0]      tap8   sky130_fd_sc_hd__buf_12          place11, a buffer put in at placement for
                                                    the 0.50 pF load
tap[1]      tap14  sky130_fd_sc_hd__buf_4           output8, the port buffer, resized (0.22 pF)
tap[2]      tap20  sky130_fd_sc_hd__buf_2           output9, the port buffer
tap[3]      tap26  sky130_fd_sc_hd__clkdlybuf4s15_1 output10, the port buffer as the flow's
                                                    repairs left it, a delay buffer
cc[0]       cca    sky130_fd_sc_hd__buf_2           output5, the port buffer
cc[1]       ccb    sky130_fd_sc_hd__buf_2           output6, the port buffer
=========== ====== ================================ =========================================

flow/export.py copies those cells' subcircuits from the kit's SPICE into
build/flow/lesta_ctrl_cells.spice and writes the final netlist without them for d_cosim, so
in the mode benches Icarus runs the routed netlist with the kit's cell models, its bridges
feed the six cells' inputs, and the cells drive the gates from the logic's supply (the reset
bench cuts more out, below).
The step decks set each cell's input to a static level. The configurations list the four
kinds of cell with the kit's layouts, so they are extracted like the drawn blocks.

What the cells moved at tt, from the mode bench: with d_cosim's bridges on the gates (1 ns
edges; ``signoff sim signoff/lesta.toml mode --corner tt`` on a clone of 538e337, 2026-12-26)
and with the cells (the CI run of 2026-12-26 07:57 UTC on 362f88b). The gain errors and the
CM deviation from 1 us on are the same to 0.001 dB and 0.004 mV; the first microsecond's
excursions move by up to 3.1 mV, as the gates' edges now have the cells' shapes:

=========== ====================== ======================
Change to   CM in the first us, mV differential, mV
            bridges    cells       bridges    cells
=========== ====================== ======================
26 dB       5.00       2.52        20.2       21.3
14 dB       1.49       4.56        40.1       39.9
8 dB        6.50       5.52        7.08       7.33
20 dB       9.85       10.18       20.7       21.4
=========== ====================== ======================

In the CI run every mode row keeps its figure to within 0.001 dB and 0.01 mV: the gain error
after a change is at most 0.256 dB at the locked corners (ff_hot) and 0.376 dB at fs 85 C, the
CM deviation from 1 us on 0.73 mV (ss_cold) and 2.65 mV (sf -40 C), and every gate matches the
code table. The first microsecond's CM excursions, printed without a row, moved:

=========================== ================ ================
Corner (mode, mode_all)     bridges, mV      cells, mV
=========================== ================ ================
sf -40 C                    23.9, 26.1       24.0, 26.2
fs 85 C                     16.9 at most     12.0, 18.6
ff_hot                      15.1 at most     14.1, 19.0
=========================== ================ ================

(bridges: CI run of 2026-12-26 05:54 UTC; cells: CI run of 07:57 UTC). The aim of 20 mV is
still missed at sf -40 C alone; ff_hot's 19.0 mV is a change from 3 to 0 (mode_all).

`make mode-crossings` on the clone of that CI run (2026-12-26 08:24 UTC, 6 min 2 s on eight
cores) meets every row that the mode benches feed at the seven other crossings, with the cells:

=============================== ========== ========== =========== ===========
Crossing                        mode gain  mode_all   CM from     CM in the
                                error, dB  gain, dB   1 us, mV    first us, mV
=============================== ========== ========== =========== ===========
ss -40 C, 1.98 V                0.148      0.148      0.06        10.7
ff 85 C, 1.62 V                 0.249      0.249      0.67        17.1
ss -40 C, res and cap low       0.153      0.153      0.75        8.7
ff 85 C, res and cap high       0.229      0.229      0.64        11.2
sf -40 C, 12 uA                 0.131      0.131      6.47        52.7
ff -40 C, 12 uA                 0.181      0.181      0.21        14.1
ss 85 C, 8 uA                   0.176      0.176      0.71        9.3
=============================== ========== ========== =========== ===========

The gain errors and the CM from 1 us on are those of the run with the bridges (the table after
"What drawing moved", in the section Layout) to 0.01; the first microsecond's CM is up to
3.6 mV higher (ff 85 C, 1.62 V).

The figures over mismatch moved too, because the output cells add devices to the netlist and
the fixed seeds then fall on its devices in another way: the worst 8 dB CMRR of 150 samples is
now sample 23 at every corner, 54.1 to 55.1 dB (sample 17, 51.5 to 52.1 dB before); the worst
start-up CM error is 10.38 mV (ff_hot, sample 4; 9.44 mV, sample 11, before); the output CM
error over mismatch at the 12 uA crossings is 8.39 mV (7.40 before). Every figure without
mismatch is the same to 0.01 in its unit. These are other draws of the same spread, not a
change of the circuit: the 1.5 dB that the 8 dB CMRR kept over its worst sample before stands
as the margin to plan with.

**A reset in the middle of a change (finding G9).** benches/reset_mid.sp steps the code to 0
(8 dB) at 1 us and to 3 (26 dB) at 3 us, and pulls reset low at 3.075 us, when tap26 has
closed and tap8 opened but both legs are still in; the code returns to 2 with it, and reset is
released on the clock 0.43 us later. Reset sets tap20 and clears every other output at once,
so tap26 opens as tap20 closes and both legs open. How long the taps take to swap is set by
the cells that reset runs through, so the bench holds all of them at transistor level: the six
output cells, the six flops behind them (tap20's is a dfstp_1 with a set, the others dfrtp_1
with a reset) and the two delay buffers, hold15 and hold16, that carry the synchronised reset
to them, with the routed wires' capacitance from the flow's SPEF and the input pins of the
cells left in d_cosim on the nets that those read (flow/export.py cuts them out of the
netlist, and d_cosim runs the rest). The bench reads, on the simulator's own steps, the instant
that tap26's gate falls through half the supply and the instant that tap20's rises through it,
and reads the gates back before and 1 us after the reset:

========== ========= ========== ========== ========== ========== ==========
Corner     overlap,  gain from  CM from    output in  CM in the  every tap
           ns        2 us, dB   1 us, mV   first us,  first us,  open, ns
                                           mV         mV
========== ========= ========== ========== ========== ========== ==========
ss_cold    0.064     0.088      0.24       5.3        8.1        0
ss_hot     0.283     0.083      0.16       10.2       10.5       0
ff_cold    0.077     0.147      0.07       2.9        17.3       0
ff_hot     0.131     0.172      0.34       7.6        15.7       0
========== ========= ========== ========== ========== ========== ==========

(CI run of 2026-12-26 10:30 UTC on 0bd000f; the overlap is the time that tap20 and tap26 are
both closed; the output's excursion is against the settled 20 dB tone, the CM's against its
settled value. The gates read back before and after the reset match at every corner.)

No window with every tap open is seen: at every corner tap26 lets go after tap20 closes, by
0.064 to 0.283 ns. The flops alone would favour a window: at light loads Liberty gives the set
flop's SET_B to Q 0.65 to 0.85 ns against the reset flop's RESET_B to Q 0.36 to 0.51 ns at
ss 1.60 V (-40 and 100 C), and 0.17 to 0.21 against 0.11 to 0.15 ns at ff 1.95 V. A first run
with only the output cells at transistor level, the flops in d_cosim and switching together,
gave overlaps of 0.085 to 0.27 ns (CI run of 2026-12-26 07:57 UTC); with the whole reset
path they are the figures above. That overlap is not designed in, since reset moves both
flops in one event, and its size follows the cells that the flow chose. Were it to open, the
loop would be open for a fraction of a nanosecond, against the 8 ns of a 20 MHz crossover. From 1 us on the output common mode and from 2 us on the tone
gain are within the mode rows' limits at every corner, so the logic is not changed. The rows
reset_mid_gates, reset_mid_gain and reset_mid_cm hold these at ss -40 C and ff -40 C, the
slow and the fast corner with the least overlap above; the other two ran in that CI run only,
since each run clocks six flops at transistor level (about four minutes a corner there) and a
later CI run on the same work took 1853 s, past the 30 minutes that CI keeps to.

**The logic's planted fault.** tests/faults/tap_break_before_make.patch makes the logic
close the new tap in the same clock as it opens the old one toward lower gain. The
self-checking bench fails 451 of its checks on it (row logic_sequence; ``signoff sim
signoff/lesta.toml logic`` on a patched scratch copy, 2026-12-26). On the same copy, with
``make flow`` run on the patched RTL, the mode benches at tt (``signoff sim``, 2026-12-26)
keep every row's figure: against the CI run above, the gain errors and the CM deviation from
1 us on move by less than 0.001 dB and 0.001 mV. The fault shows only in the first
microsecond after the changes toward lower gain, where the old and new taps now swap within
the cells' edges: the CM excursion of 2 to 1 rises from 2.39 to 3.97 mV, of 2 to 0 from 7.24 to
7.94 mV and of 3 to 0 from 9.30 to 9.43 mV, and falls from 2.12 to 1.61 mV at 3 to 2
(mode_all); in the mode bench 3 to 1 rises from 4.56 to 4.75 mV and 1 to 0 falls from 5.52 to
5.49 mV. The differential excursions move by less than 0.1 mV. The mode benches would not
catch it; the logic's own bench does.

The model
---------

model/lesta_model.py is the amplifier in equations: the core as a two-stage Miller gain with
its nulling-resistor zero and pole, the summing node with Ri + Rs, Rf and the core's input
capacitance, the noise of the resistors and of the core referred to the input, and the third
harmonic of the pair and of the output stage. model/bench.py is the command bench ``model`` of
signoff/lesta.toml. At each corner it runs six short decks (model/decks/) on the cells that
signoff hands it, the extracted core and feedback network, and reads only their terminals:

============== ================================================================================
Deck           What it gives the model
============== ================================================================================
fb.sp          Ri and Rf from dividers, and each resistor's density (white and 1/f, fitted)
closed.sp      the whole amplifier's .noise and .ac, which the model is held to, and the DC
               levels of the summing nodes and the stage-1 nodes for the other decks
openloop.sp    the core's open-loop gain into its load (the filter and the feedback network
               with its summing nodes apart), fitted to a0, three poles and a zero, and the
               input capacitance from the input current
otanoise.sp    the core's input-referred density, with a noiseless loop of the same resistances
               and the test source in series with the core's inputs
tone.sp        the open-loop HD3 at 400 mVpp out, with tones at 1 MHz and 10 MHz
pair.sp        the input pair alone (schematic, with its tail, loads and bias block), swept in
               Vd with its drains held at the stage-1 level
============== ================================================================================

The input-referred density is 2 S(Ri) + 2 S(Rf) ((Ri + Rs)/Rf)^2 + S(core) \|(Ri + Rs) Y\|^2,
with Y the summing node's admittance, so the loop gain drops out. The kit's res_high_po has no
flicker term, and the fits give none. The closed-loop HD3 is the pair's (Vd/Vov)^2/32 carried
through A/(1 + T) at 3f, plus the output stage's open-loop HD3 divided by \|1 + T(3f)\|.

The signoff run of signoff/lesta.toml at 2026-12-25 16:00 UTC (``make signoff``, SIGNOFF PASS)
gives the model within 0.009 to 0.018 dB of the extracted core's noise at 1 MHz at the five
locked corners (the row model_noise allows 1.5 dB). The other figures, model against the
extracted core, are in the datasheet: gain within 0.006 dB, bandwidth 0.7% to 2.3% low, phase
margin 0.2 to 1.0 deg high, and HD3 at 1 MHz 0.3 to 1.0 dB below the transient's. Above 30 MHz
the model's noise rises faster than the transistors' (18.5 against 12.5 nV/rtHz at 100 MHz at tt),
because the fitted stage-2 term is a square law in f. The datasheet's band stops at 10 MHz.

At every corner the output stage sets the third harmonic. At tt the core's open-loop HD3 is
-84.3 dBc at 1 MHz and -75.5 dBc at 10 MHz, and the loop gain at 3 MHz takes it to -100.1 dBc.
The pair sees 1.0 mV at 1 MHz and adds a term 40 dB lower.

The pair's third harmonic in numbers
------------------------------------

The pair is sized from the square law, HD3 = (Vd/Vov)^2/32. pair.sp sweeps the pair alone and
the model bench takes the HD3 of the swept transfer at each peak input Vd, by a Fourier series
of the static curve. The same run gives:

The last three columns give the simulated HD3 over the estimate with Vov = Itail/gm, in dB.

======== ========= ============= ============= ============ ======= =======
Corner   Itail, uA Itail/gm, mV  Vov from HD3  5 to 100 mV  200 mV  300 mV
======== ========= ============= ============= ============ ======= =======
tt       436.1     175.1         131.0         5.0 to 5.1   5.0     3.9
ss_cold  418.6     141.5         104.6         5.2 to 5.4   4.7     2.5
ss_hot   455.7     192.4         144.4         5.0 to 5.1   5.0     4.3
ff_cold  411.3     149.9         113.7         4.8 to 5.0   4.8     3.0
ff_hot   447.7     202.0         153.7         4.7 to 4.9   5.0     4.5
======== ========= ============= ============= ============ ======= =======

With Vov = Itail/gm, which is exact for the square law, the estimate is 5 dB optimistic at
every corner. The lvt pair at 0.55 uA/um runs in moderate inversion, between the square law and
the weak-inversion tanh, whose HD3 at the same gm/I is (Vd/Vov)^2/12, 8.5 dB above. The
formula keeps its shape: with the overdrive that fits its HD3 at 5 mV (0.75 of Itail/gm), it
holds within 0.25 dB up to 100 mV and 0.6 dB at 200 mV at every corner. It stops holding beyond
about sqrt(2) Vov, where one side of a square-law pair cuts off, and misses by up to 2.8 dB at
300 mV (ss_cold). The model uses the fitted overdrive.

The second circuit fault
------------------------

tests/faults/cc_small.patch sizes both Miller capacitors for twice the kit's MIM density
(20 by 20 um, about 0.8 pF) in the schematic and in the layout script, so LVS still matches. At
tt the model bench on a patched scratch copy (``signoff sim signoff/lesta.toml model --corner
tt``, 2026-12-25) moves these model figures:

======================= ========= =======
Model figure            as built  patched
======================= ========= =======
core gain-bandwidth     202 MHz   363 MHz
core output pole        221 MHz   154 MHz
loop crossover          18.0 MHz  30.2 MHz
differential margin     71.1 deg  54.0 deg
closed-loop bandwidth   28.2 MHz  55.8 MHz
======================= ========= =======

The loop bench gives 53.9, 54.4 and 52.7 deg at tt, ss_hot and ff_cold against 70.4, 70.8 and
69.6 as built, so the row pm_dm of signoff/lesta_core.toml catches it at all three corners.
The bandwidth row (at least 10 MHz) does not.

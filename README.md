# LESTA

LESTA is a low-noise, fully differential baseband amplifier for one I or Q channel of a zero-IF
receiver in SKY130. It follows a passive mixer through 1 kΩ input resistors and drives the
channel filter with 8, 14, 20 or 26 dB of closed-loop gain at an output common mode of 0.9 V.
It runs from 1.62 to 1.98 V over −40 to 85 °C.

The core is a two-stage Miller OTA. Its PMOS input pair is a square-law pair, whose third
harmonic follows HD3 = (Vd/Vov)²/32 (*Notes for the Analog Electronics course*, Sampietro,
section 7.4.1), where Vd is the pair's peak differential input. The same overdrive sets the
noise and the tail headroom at the slow, cold corner. A bias block with a replica of one stage-1
half, whose pair is gated by the summing nodes themselves, sets the fixed loads so that they
follow the tail. A degenerated CMFB pair holds the output common mode at vocm, and a slow
integrating pair beside it trims one of its diode units until the output common mode equals vocm
within that pair's own offset, so the ratio errors of every mirror between the tail and the
loads drop out. Stage 2 runs 400 µA a side. res_high_po resistors close the loop.

The gain is set by where each feedback string meets its summing node. Each string of 20 kΩ runs
from an output to four taps, and an lvt NMOS switch a tap joins one tap to the summing node, so
Rf is 2.5, 5, 10 or 20 kΩ. The switch sits at the summing-node end, where no signal current but
the feedback current flows, and its width follows Rf so that Ron stays near 1% of it. At the
two lower steps the loop gain would cross over higher, so lesta_ccsw adds Miller legs of 1.3 pF
(14 and 8 dB) and 2.1 pF (8 dB) beside the core's fixed 1.6 pF. An open leg is held at a copy of
the stage-2 gate level, so closing it moves almost no charge into the stage-1 node. lesta_ctrl
changes the step make-before-break, one switch action a clock, and resets to 20 dB.

```
               outn ── 2.5k ─┬─ 2.5k ─┬── 5k ──┬── 10k ──┐   string from outn, 20 kΩ
                             t8       t14      t20       t26
                             │        │        │         │   tap switches, one closed
 inp ── Ri 1 kΩ ─────────────┴────────┴───┬────┴─────────┘   (tap8, tap14, tap20, tap26)
                                          xp ─►┐                    ┌─► outp ─┬── 2 pF a side,
                                               │ stage 1 ► stage 2  │         │   20 kΩ across
 inn ── Ri 1 kΩ ── xn (string from outp) ─────►┘ PMOS    CS NMOS,   └─► outn ─┤   (filter)
                                                 pair  d1 Cc 1.6 pF           │
                                                        │                     │
                    lesta_ccsw: legs a 1.3 pF, b 2.1 pF from d1p, d1n         │
                                to outp, outn, closed by cca and ccb          │
 ibias ─► bias (replica) ─► vcmfb ◄── CMFB ◄── sensp, sensn ◄─────────────────┘
 gain[1:0], clk, rst_n ─► lesta_ctrl ─► tap8 tap14 tap20 tap26 cca ccb
```

| Code | Gain | Tap closed | Miller legs | Rf |
|---|---|---|---|---|
| 0 | 8 dB (7.96) | tap8 | cca, ccb | 2.5 kΩ |
| 1 | 14 dB (13.98) | tap14 | cca | 5 kΩ |
| 2 | 20 dB, after reset | tap20 | none | 10 kΩ |
| 3 | 26 dB (26.02) | tap26 | none | 20 kΩ |

## Results

The tables give the figures of the CI run of 2026-12-26 10:30 UTC on a clean clone of 0bd000f
(`.ci/run`, signoff 1.6c), as `signoff run signoff/lesta.toml` left them in
build/signoff/lesta/spec. That run ends in SIGNOFF PASS for lesta, lesta_core, lesta_fb,
lesta_ccsw and lesta_crossings. Every analog block is drawn, and every row runs on the extracted
layout of lesta_core, lesta_fb and lesta_ccsw (Magic, wiring capacitance), with the switch gates
driven by the hardened logic's own output cells, extracted from the kit's layouts. Each figure is the worst over the five locked corners,
with the corner where it falls, and CMRR is the worst of 30 mismatch samples at each corner.
The 20 dB column holds the specification's locked rows; the other steps' rows are in
signoff/lesta.toml under stepN_ names, with the same limits.

Every figure of the amplifier is taken with the mixer as a source of 10 Ω a side (noiseless in
the noise rows), and the gain from its EMF. A higher source impedance adds to Ri. It lowers the
gain from the EMF by about 20·log10(1 + Rs/1 kΩ) and raises the loop's feedback factor, which
lowers pm_dm.

| Row | Limit | 8 dB | 14 dB | 20 dB | 26 dB |
|---|---|---|---|---|---|
| gain at 100 kHz, dB | nominal ± 0.5 | 7.82 ff_hot | 13.84 ff_hot | 19.83 ff_hot | 25.78 ff_hot |
| bandwidth, −3 dB, MHz | ≥ 10 | 20.1 ss_hot | 23.2 ss_hot | 26.4 ss_hot | 14.1 ss_hot |
| pm_dm, differential loop, deg | ≥ 55 | 75.4 ff_hot | 70.0 ff_cold | 61.0 ss_cold | 66.8 ss_cold |
| pm_cm, common-mode loop, deg | ≥ 50 | 75.9 ss_cold | 67.6 ff_hot | 53.8 ff_hot | 54.6 ff_hot |
| noise at 1 MHz, input-referred, nV/√Hz | ≤ 18 | 11.93 ss_hot | 10.59 ss_hot | 9.92 ss_hot | 9.58 ss_hot |
| hd3 at 400 mVpp and 1 MHz, dBc | ≤ −60 | −85.3 ff_hot | −97.3 ff_hot | −101.4 ff_hot | −99.2 ff_hot |
| cmrr at 1 MHz, dB | ≥ 50 | 54.1 ss_cold #23 | 59.8 ss_cold #23 | 64.6 ff_hot #23 | 68.5 ff_hot #23 |
| DC output CM error, mV (startup at 20 dB, own rows at the others) | ≤ 20 | 5.69 ff_hot | 5.67 ff_hot | 5.66 ff_hot | 5.66 ff_hot |
| idd at tt, mA (printed at each step) | ≤ 2 | 1.676 | 1.677 | 1.677 | 1.678 |

The nominal gains are 7.96, 13.98, 20 and 26.02 dB. The rows that hold the whole circuit and
the logic are these.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, transient tone gain at 20 dB | 19.5 to 20.5 dB | 19.88 | tt | met |
| function, transient tone gain at 20 dB | 19.5 to 20.5 dB | 19.83 | ff_hot | met |
| startup, output common-mode error | ≤ 20 mV | 5.66 | ff_hot | met |
| startup_mismatch (own row) | ≤ 20 mV in 30 samples a corner | 10.38 | ff_hot, sample 4 | met |
| cm_crossover (own row) | ≤ 15 MHz | 9.4 | ff_cold | met |
| model_noise, model against transistors | ≤ 1.5 dB | 0.017 | ss_hot | met |
| mode_gain_tt, gain error after each change, codes 2, 3, 1, 0, 2 | ≤ 0.5 dB | 0.18 | tt | met |
| mode_gain, the same at every corner | ≤ 0.5 dB | 0.26 | ff_hot | met |
| mode_cm, output CM deviation from 1 µs after each change (own row) | ≤ 20 mV | 0.73 | ss_cold | met |
| mode_all_gain, gain error over the other eight changes (own row) | ≤ 0.5 dB | 0.26 | ff_hot | met |
| mode_all_cm, output CM deviation over them (own row) | ≤ 20 mV | 1.08 | ss_cold | met |
| mode_all_gates, switch gates against the code table (own row) | 0 | 0 | every corner | met |
| logic_sequence, failed checks of the logic's testbench (RTL, Icarus) | 0 | 0 | | met |
| logic_reset, unknown outputs from reset on (RTL, Icarus) | 0 | 0 | | met |
| logic_gates_sequence, the same testbench on the flow's final netlist (own row) | 0 | 0 | | met |
| flow_route_drc, flow_antenna, flow_electrical: the routed block's violations | 0 | 0, 0, 0 | | met |
| setup_slack_slow, hold_slack_slow at 20 MHz, 5% derate | ≥ 0 ns | 22.29, 0.504 | ss 100 C 1.60 V | met |
| setup_slack_fast, hold_slack_fast | ≥ 0 ns | 23.87, 0.094 | ff −40 C 1.95 V | met |
| reset_mid_gates, gates before and after a reset in mid-change (own row) | 0 | 0 | ss_cold, ff_cold | met |
| reset_mid_gain, gain error from 2 µs after that reset (own row) | ≤ 0.5 dB | 0.17 | ff_hot | met |
| reset_mid_cm, output CM deviation from 1 µs after it (own row) | ≤ 20 mV | 0.34 | ff_hot | met |

The aims, printed as stretch rows that gate nothing: the output CM error of every
startup_mismatch sample is at most 10.38 mV (aim 15, met); pm_cm is at least 58.9° at 8 and
14 dB at every corner and crossing, and at 20 and 26 dB 53.8° and 54.6° at ff_hot (aim 55,
missed; 51.5° and 52.9° at fs 85 C). The mode benches print the largest output CM excursion
within the first microsecond after a change: 19.0 mV at most at the locked corners (ff_hot,
mode_all), against an aim of 20 mV. The worst CMRR at 8 dB is one sample, #23, at every corner
(54.1 to 55.1 dB); the next is 57.3 dB. The samples are not those of the run before the logic's
cells came into the decks (then sample 17, 51.5 to 52.1 dB): the cells add devices to the
netlist, and the fixed seeds fall on its devices in another way, so the worst sample moved
and the design did not. doc/design_notes.rst shows that the schematic draws a sample of the
earlier size with the same seeds, and what drawing lesta_fb and lesta_ccsw and the logic's
cells moved.

The noise at 1 MHz at 20 dB is 8.69 nV/√Hz at tt, 7.55 at ss_cold, 9.92 at ss_hot, 7.25 at
ff_cold and 9.53 at ff_hot, so the stretch row (10 nV/√Hz) is met at every locked corner, by
0.08 at ss_hot. The OTA's open-loop HD3 at 400 mVpp, which gates nothing, is printed by `make`
at tt. The committed [datasheet](doc/datasheet.rst) is still the first release's circuit, before
the gain steps' switches and legs, from its sign-off run of 2026-12-25 16:00 UTC, and its figures
no longer hold; the tables above are the current ones. It is refreshed when it covers the steps
(signoff/pending, datasheet_over_steps); `make test` writes the current run's into
build/datasheet.

signoff/lesta_crossings.toml holds ten more corners (the lvt PMOS at its slow cold and fast hot
ends, both supply ends, passives against transistors, and the bias current at 8 and 12 µA), on
the extracted blocks, and runs every step there, and both mode benches at sf −40 C and at fs
85 C with 10 and 12 µA. In the run above it ends in SIGNOFF PASS. The least margins of all are
there: pm_cm 51.5° at fs 85 C (20 dB), pm_dm 57.7° at sf −40 C with 12 µA (20 dB), the 26 dB
gain at 25.67 dB at fs 85 C (limit 25.52), and the 26 dB tone error of the mode bench, 0.376 dB
at fs 85 C (row 0.5). The output CM error over 30 mismatch samples at the two 12 µA crossings is
at most 8.39 mV at 8 and 20 dB (rows step8_cm_error_mismatch and cm_error_mismatch, 20 mV). The
stretch row is missed at two crossings (10.18 and 10.43 nV/√Hz), and the first-microsecond CM
excursion reaches 26.2 mV at sf −40 C. `make mode-crossings` runs both mode benches at the seven
other crossings; its figures, with a 52.7 mV first-microsecond excursion at sf −40 C with
12 µA, are in doc/design_notes.rst. signoff/lesta_core.toml signs off the drawn core alone: zero
DRC errors, an LVS match, and the differential phase margin at tt, ss_hot and ff_cold.
signoff/lesta_fb.toml and signoff/lesta_ccsw.toml sign off the feedback network and the legs
alone, each with zero DRC errors, an LVS match and one row at tt, ss_hot and ff_cold: the
network's closed-loop gain around an ideal amplifier within 0.071 dB of 20 log(Rf/Ri) at every
step (row 0.15 dB), and the legs' equivalent nulling resistance at 8 dB at least 753 Ω (row
650 Ω, which keeps the compensation's zero in the left half-plane with the fixed leg).

signoff/pending lists what is not met or not built yet, with its reason: the stretch row's two
misses at the crossings and the two missed aims, which gate nothing, the model and the datasheet
over the steps, and the amplifier as one drawn cell.

## Model

model/ holds a Python model of the amplifier (numpy and scipy): the core as a two-stage Miller
gain with its zero and poles, the feedback network with the source, the noise of the resistors
and the core, and the third harmonic of the square-law pair and of the output stage. Its
parameters come from short runs of the extracted core and the feedback network at each corner,
which the command bench `model` of signoff/lesta.toml makes through signoff. The same bench runs
the whole amplifier's .noise and prints noise_err_db, the row model_noise. In the run above the
model's noise at 1 MHz is within 0.017 dB of the transistors' at every locked corner, and its HD3
at 1 MHz at 20 dB within 0.5 dB. doc/design_notes.rst describes the decks and the pair's HD3 against the
square-law estimate.

## Usage

You need the SKY130 PDK under `PDK_ROOT`, the kit's stock OpenROAD flow (OpenROAD-flow-scripts
with its sky130hd platform) under `FLOW_HOME` with OpenROAD and Yosys, ngspice with d_cosim,
Icarus Verilog 12 or later, Magic, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command, which is installed on the machine and
tested apart from the project. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the flow, then every bench once at the typical corner on the schematic and prints its figures, every gain step's among them; a miss listed in signoff/pending is reported, any other miss or a simulation error fails |
| `make test` | runs the unit tests, draws every analog block into build/layout and hardens lesta_ctrl into build/flow side by side, prints signoff/pending, then `signoff run` on each configuration in signoff/, then writes the datasheet into build/datasheet (what CI runs; it leaves the clone unchanged) |
| `make layout` | draws lesta_core and its four blocks, lesta_fb and lesta_ccsw with Magic into build/layout |
| `make flow` | runs lesta_ctrl through the kit's stock OpenROAD flow into build/flow, reports its setup and hold slack at the slow and fast corner, and writes what the decks take from it: the final netlist for d_cosim and the output cells at transistor level (`make` and `make test` run it first) |
| `make picture` | redraws the layout pictures doc/lesta_core_layout.png, doc/lesta_fb_layout.png and doc/lesta_ccsw_layout.png from build/layout, and doc/lesta_ctrl_layout.png from the flow's final GDS (KLayout's Python module) |
| `make noise-split` | prints each block's share of the noise at 1 MHz at the five locked corners |
| `make mode-crossings` | runs both mode benches on the extracted blocks at the seven crossings that signoff/lesta_crossings.toml leaves out, into build/mode-crossings |
| `make datasheet` | refreshes doc/datasheet.rst and its curves in doc/datasheet/ from the last run of signoff/lesta.toml in build/signoff/lesta |

While you design, run one bench at one corner, for example
`signoff sim signoff/lesta.toml loop --corner tt` (add `--schematic` to skip the layout). `.ci/run`,
which runs `make test`, took 1580 s (26 minutes) and 162 CPU minutes on eight cores in the run
above. The same work took 1853 s and 194 CPU minutes in a later run (2026-12-26 11:14 UTC on
078df05), and with the reset bench cut to two corners 1796 s and 187 CPU minutes (11:45 UTC on
f7102d5, all five configurations SIGNOFF PASS): over the 180 CPU minutes that CI keeps to, and
within 4 s of its 30 minutes. The last CI run, 2026-12-26 20:40 UTC on 8247443 (the same
circuits and benches, with the lock's flow and slack rows), ended in SIGNOFF PASS for all five
configurations with the tables' 20 dB gain, pm_dm, pm_cm and idd and the flow's figures, but
took 3193 s and 353 CPU minutes on the machine it ran on, about twice both bounds (the run
before it, 19:33 UTC on 9f01de0, 3392 s and 373 CPU minutes). Shortening the reset bench and the mode benches is the next step.
Before the logic was hardened CI took 1079 to 1212 s and 118 to 132 CPU minutes, and with the
logic's output cells alone at transistor level in the reset bench 1452 s and 154 CPU minutes
(2026-12-26 07:57 UTC). Most of
it goes to the mismatch samples (start-up and CMRR, 30 a corner), the mode and reset benches and
the four-step HD3 transients; the reset bench clocks six flops at transistor level, three to
four minutes a corner. The flow takes about 80 s on two threads beside the layout, and
once more inside the run of signoff/lesta.toml, where the logic's planted fault hardens the
patched RTL. A first run with the blocks drawn took 1581 s and 168
CPU minutes while other simulations shared the machine, with the start-up transient on 10 ns
steps; on 40 ns steps it reads the same figures in a third of the time. `make signoff` runs the
drawn blocks' configurations first and then lesta and lesta_crossings side by side, five
eighths of the cores to lesta, so that no more ngspice runs than cores are under way.

## Ports

lesta, the top cell, has these ports.

| Port | Use |
|---|---|
| inp, inn | mixer outputs, common mode 0.45 to 0.55 V, a source of 10 Ω a side in every figure (Results says what a higher one costs) |
| outp, outn | to the channel filter, 2 pF a side and 20 kΩ across; at 8 dB each output also sources about 130 µA of DC into the mixer through the feedback path (input common mode 0.45 V) |
| vocm | output common-mode reference, 0.9 V through 1 kΩ; it drives only a CMFB gate |
| ibias | 10 µA sunk by the core's NMOS diode, from a current source at vdd |
| tap8, tap14, tap20, tap26 | tap switch gates, high (vdd) to close; from lesta_ctrl, exactly one high once a change has settled |
| cca, ccb | Miller leg gates, high (vdd) to close a leg; from lesta_ctrl |
| vdd, vss | 1.62 to 1.98 V; the body of every res_high_po is on vss |

lesta_core also has sensp and sensn, the far ends of the CMFB sense resistors, which the top
cell ties to the outputs and the loop bench uses to break both loops, and d1p and d1n, the
stage-1 outputs, where lesta_ccsw's legs end.

lesta_ccsw, the switched Miller legs, has these ports. It makes the legs' complements itself, so
the logic drives only cca and ccb.

| Port | Use |
|---|---|
| outp, outn | the amplifier's outputs, where each leg's capacitor starts |
| d1p, d1n | the stage-1 outputs, where each leg's series switch ends |
| cca | leg a (1.3 pF a side), closed at 14 and 8 dB, high (vdd) to close |
| ccb | leg b (2.1 pF a side), closed at 8 dB, high (vdd) to close |
| vdd, vss | supply; the hold level draws about 22 µA from vdd |

rtl/lesta_ctrl.sv runs from the logic's supply at vdd's level (in the decks its own source, vdl,
so that the amplifier's supply current is the amplifier's alone) and has these ports.

| Port | Use |
|---|---|
| clk | 20 MHz |
| rst_n | asynchronous reset, active low, to 20 dB; its release is synchronised by two flops. Hold rst_n low while vdd comes up. Until a reset the switches can hold any state, every tap open among them, which leaves the loop open |
| gain[1:0] | requested code; a code that arrives during a sequence is taken when the sequence ends. gain[1:0] has no synchroniser, so it must change synchronously with clk, from a flop on clk |
| tap[3:0] | tap26, tap20, tap14, tap8 from the top bit, registered |
| cc[1:0] | ccb, cca from the top bit, registered |

A change toward lower gain closes the new step's legs first, then its tap, and opens the old tap
a clock later. A change toward higher gain closes the new tap, opens the old one a clock later,
and only then drops the legs, so at least one tap is closed at every clock.

## Layout

![lesta_core layout](doc/lesta_core_layout.png)

lesta_core is drawn by short Magic Tcl scripts in layout/, one a block, which place the kit's
device generators and wire them, and one for the core, which stacks the blocks on the input
pair's axis: the bias block with the replica on top, then stage 1 (tail, cross-coupled input
quad, loads), the CMFB, and stage 2 with its Miller capacitors. The CMFB's slow path sits in its
wings, the isolation resistor on the left and the slow pair with its mirror on the right, with
its integrating MIM capacitor over the block's middle. vdd and vss run on metal4 straps at the
sides. The cell is 45501 µm² (the figure lesta_core.area_um2 of signoff/lesta_core.toml). The matching choices are stated in the scripts' comments
and in doc/design_notes.rst.

![lesta_fb layout](doc/lesta_fb_layout.png)

lesta_fb is three rows of 53 res_high_po strips with the tap switches above them, in mirrored
rows on the summing-node side. Each 1 kΩ unit is a cell of three strips side by side, and Ri
is one strip in each row of the middle three columns. Every segment's cells have their centroid
on the array's centre, where Ri's is, and the outp string is the outn string's mirror image, so
each tap's ratio and both sides share one centroid; the script checks the centroids when it
runs. The cells' order is the one with the least wiring that scripts/fb_array.py found among
those that keep the centroids. The cell is 22754 µm² (lesta_fb.area_um2 of
signoff/lesta_fb.toml in the run above).

![lesta_ccsw layout](doc/lesta_ccsw_layout.png)

lesta_ccsw is drawn in two halves mirrored about the axis of stage 2: each leg's MIM and
nulling resistor, series switch, charge-cancelling dummy and hold switch, with the hold level
and the complements on the axis. The cell is 5880 µm² (lesta_ccsw.area_um2 of
signoff/lesta_ccsw.toml in the run above).

![lesta_ctrl routed](doc/lesta_ctrl_layout.png)

lesta_ctrl as the kit's stock OpenROAD flow routed it on sky130hd (`make flow`): a fixed die of
100 by 100 µm with the flow's power grid, 15 flops and their logic, the hold repair's delay
cells and one output cell on each of tap[3:0] and cc[1:0], with no router violation (the rows
flow_route_drc and flow_antenna in the run above). doc/design_notes.rst gives its constraints
and figures.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: lesta_bias, lesta_stage1, lesta_stage2, lesta_cmfb, lesta_core, lesta_unit, lesta_fb, lesta_ccsw and the top lesta |
| benches/ | one ngspice deck a bench (mode.sp, mode_all.sp and reset_mid.sp run the routed lesta_ctrl in d_cosim), gain_step.ngs, the code table that the step decks source to set the switch gates, first_us.ngs, the first microsecond's excursions that the mode and reset decks source, hd3_fft.py, the FFT that the hd3 benches run after each transient, flow_reports.py, which reads the flow's reports, and logic/, the SystemVerilog testbenches of lesta_ctrl with their runner |
| rtl/ | lesta_ctrl.sv, the gain-step control logic (synthesisable SystemVerilog) |
| flow/ | the stock OpenROAD flow's configuration for lesta_ctrl (config.mk) and its SDC (constraint.sdc), run.sh (`make flow`), report.tcl, the slack at one corner, and export.py, which writes the netlists for d_cosim and the SPICE of the output cells and of the reset path |
| layout/ | Magic Tcl scripts that draw lesta_stage1, lesta_stage2, lesta_cmfb, lesta_bias, lesta_core, lesta_fb and lesta_ccsw, and draw.tcl, their few shared procedures |
| model/ | the model's equations (lesta_model.py), its fits (fit.py), the ngspice runner (spice.py), the command bench (bench.py) and its decks in model/decks/ |
| scripts/ | typical.sh (`make`), noise_split.py, render_layout.py, which writes the layout pictures, fb_array.py, the search that chose the order of lesta_fb's cells (its result is the table in layout/lesta_fb.tcl), and datasheet.py, which writes the datasheet |
| signoff/ | lesta.limits.toml (locked copy of the specification's limits), lesta.toml, lesta_crossings.toml, lesta_core.toml, lesta_fb.toml, lesta_ccsw.toml and pending |
| tests/ | unit tests of hd3_fft.py and of the model with their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet.rst with its curves in datasheet/ (generated), design_notes.rst, design_review.rst, failures.rst and the layout pictures |

The circuits hold no ideal element: every block is drawn, and its wiring comes from extraction.
Every MOSFET has junction areas and perimeters, and every matched copy is a repeated instance,
never `m=`.

The switch gates are driven by the hardened logic's own output cells: the kit's
sky130_fd_sc_hd cells that the flow placed on tap[3:0] and cc[1:0] (buf_12 on tap8, buf_4 on
tap14, buf_2 on tap20, cca and ccb, and the delay buffer clkdlybuf4s15_1 on tap26), at
transistor level from the kit's SPICE, on the logic's supply. flow/export.py writes them into
build/flow/lesta_ctrl_cells.spice, and signoff/lesta.toml and signoff/lesta_crossings.toml list
each with the kit's own layout, so it is extracted like the drawn blocks. In the mode
benches d_cosim runs the flow's final netlist without those cells, and its bridges feed only
their inputs; the reset bench also holds the flops behind them and the buffers that carry
reset to those flops at transistor level, since their delays decide how the taps swap when
reset falls in the middle of a change; in the step decks a static level at each cell's input stands for the flop that
holds it. signoff/lesta_fb.toml and signoff/lesta_ccsw.toml judge each block alone and set its
gates with DC sources at the rails: a CMOS output cell at rest holds its rail within its
leakage, and the block's row is a DC or small-signal figure that a gate at its rail fixes.

Five planted faults stand in tests/faults/, each a patch that a signoff run applies to a copy
of the project: the 14 and 20 dB tap routes crossed in lesta_fb's layout script, so that the
20 dB step has Rf of 5 kΩ, caught by the row function_tt; the schematic's string with the
segment between the 14 and 20 dB taps cut to four units, caught by the LVS of
signoff/lesta_fb.toml, since the rows simulate the drawn network; Miller capacitors sized for
twice the kit's MIM density in the schematic and the layout, which moves the model's
gain-bandwidth from 202 to 363 MHz at tt (the model bench on a patched copy, 2026-12-25, in
doc/design_notes.rst) and is caught by the row pm_dm of signoff/lesta_core.toml; and a lower
input-quad row linked to the wrong stage-1 trunk in the layout script, caught by LVS; and the
logic's slip, toward lower gain the new tap closed in the same clock as the old one opens, which
`make flow` hardens into the patched copy and the logic's self-checking bench catches (row
logic_sequence; 451 failed checks in a run on a patched copy); doc/design_notes.rst gives what
the mode benches see of it.

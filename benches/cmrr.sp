LESTA common-mode rejection

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* input sources, set per run
vinp inp_source 0 dc {vcm_in} ac 0
vinn inn_source 0 dc {vcm_in} ac 0
rsp inp_source inp 10
rsn inn_source inn 10

* switch gates, set by the control section
vtap8 tap8_q 0 0
vtap14 tap14_q 0 0
vtap20 tap20_q 0 {vdd}
vtap26 tap26_q 0 0
vcca cca_q 0 0
vccb ccb_q 0 0
* Each level reaches its pair of gates through the routed logic's output cell, at
* transistor level from the flow (make flow), on the logic's supply vdl.
.include ../build/flow/lesta_ctrl_cells.spice
vdl vdl 0 {vdd}
xdrv tap8_q tap14_q tap20_q tap26_q cca_q ccb_q tap8 tap14 tap20 tap26 cca ccb vdl 0 lesta_ctrl_drivers

xdut inp inn outp outn vocm ibias tap8 tap14 tap20 tap26 cca ccb vdd 0 lesta

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
save outp outn vdd

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* run each gain step
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs

  * drive differentially, 1 V across the sources
  * Every run stays in one session so that all share one mismatch draw.
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vinn[acphase] = 180
  ac lin 3 0.9meg 1.1meg
  let diff_gain = mag(v(outp) - v(outn))
  meas ac {$tag}gain_dm find diff_gain at=1meg
  set plot_dm = $curplot

  * drive the common mode, 1 V on both sources
  alter @vinp[acmag] = 1
  alter @vinn[acmag] = 1
  alter @vinn[acphase] = 0
  ac lin 3 0.9meg 1.1meg
  let cross_gain = mag(v(outp) - v(outn))
  meas ac {$tag}gain_cm find cross_gain at=1meg

  * compare the two gains
  let {$tag}cmrr_db = 20 * log10({$plot_dm}.{$tag}gain_dm / {$tag}gain_cm)
  print {$tag}cmrr_db
end
.endc

.end

LESTA static output common-mode error
* The ac bench prints the same error at every step. This deck solves only the two operating
* points, so each of the mismatch rows' samples costs an op, not four ac sweeps.

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* quiet inputs
vinp inp_source 0 {vcm_in}
vinn inn_source 0 {vcm_in}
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
save outp outn vdd vocm_source

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* read the output common mode at 8 and 20 dB
* At 8 dB the OTA inputs sit highest, which costs the tail its headroom at the slow
* cold corners; 20 dB is the step after reset.
foreach step 8 20
  source $ROOT/benches/gain_step.ngs
  op
  let {$tag}cm_offset_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm_source))
  let {$tag}cm_error_mv = abs({$tag}cm_offset_mv)
  print {$tag}cm_offset_mv {$tag}cm_error_mv
end
.endc

.end

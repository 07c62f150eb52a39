LESTA idle supply current

.include ../circuits/lesta.spice

* supplies and bias
* The bias source has a supply of its own, so vdd carries the amplifier's current alone.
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
save vdd#branch vdd

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* run each gain step
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs

  * average the supply current once settled
  tran 10n 10u 0 10n
  meas tran {$tag}supply_a avg i(vdd) from=5u to=10u
  let {$tag}idd_ma = -{$tag}supply_a * 1e3
  print {$tag}idd_ma
end
.endc

.end

LESTA closed-loop gain and bandwidth

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* differential drive, 1 V across the two sources
vinp inp_source 0 dc {vcm_in} ac 0.5
vinn inn_source 0 dc {vcm_in} ac 0.5 180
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

* run each gain step
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs

  * read the output common mode against vocm
  op
  let {$tag}vocm_err_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vocm_source))
  print {$tag}vocm_err_mv

  * sweep the differential gain
  ac dec 50 1k 1g
  let gain = db(v(outp) - v(outn))
  meas ac {$tag}gain_db find gain at=100k

  * find the -3 dB edge below the 100 kHz gain
  let edge = {$tag}gain_db - 3
  meas ac {$tag}bw_hz when gain=edge fall=1
  let {$tag}bw_mhz = {$tag}bw_hz / 1e6
  print {$tag}bw_mhz
end
.endc

.end

LESTA tone gain in a transient

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* 40 mVpp differential tone at 100 kHz
vinp inp_source 0 sin({vcm_in} 10m 100k)
vinn inn_source 0 sin({vcm_in} -10m 100k)
rsp inp_source inp 10
rsn inn_source inn 10

* switch gates, held at 20 dB as the control logic holds them from reset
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
save inp_source inn_source outp outn

* run one period to settle and two to measure
tran 20n 30u 0 20n

* take the fundamental over the last two periods
* Both amplitudes come from the same Fourier integral, so its error cancels in the ratio.
let omega = 2 * pi * 100k
let source = v(inp_source) - v(inn_source)
let output = v(outp) - v(outn)
let source_sin = source * sin(omega * time)
let source_cos = source * cos(omega * time)
let output_sin = output * sin(omega * time)
let output_cos = output * cos(omega * time)
meas tran source_s integ source_sin from=10u to=30u
meas tran source_c integ source_cos from=10u to=30u
meas tran output_s integ output_sin from=10u to=30u
meas tran output_c integ output_cos from=10u to=30u
let gain_db = 10 * log10((output_s^2 + output_c^2) / (source_s^2 + source_c^2))
print gain_db
.endc

.end

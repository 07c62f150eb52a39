LESTA start-up from zero supply

.include ../circuits/lesta.spice

* supply and bias ramps
* vdd and the bias current rise together from zero over 5 us.
vdd vdd 0 pwl(0 0 5u {vdd})
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias pwl(0 0 5u {ibias_dc})

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* quiet inputs
vinp inp_source 0 {vcm_in}
vinn inn_source 0 {vcm_in}
rsp inp_source inp 10
rsn inn_source inn 10

* switch gates, held at 20 dB as the control logic holds them from reset
vtap8 tap8_q 0 0
vtap14 tap14_q 0 0
vtap20 tap20_q 0 pwl(0 0 5u {vdd})
vtap26 tap26_q 0 0
vcca cca_q 0 0
vccb ccb_q 0 0
* Each level reaches its pair of gates through the routed logic's output cell, at
* transistor level from the flow (make flow), on the logic's supply vdl.
.include ../build/flow/lesta_ctrl_cells.spice
vdl vdl 0 pwl(0 0 5u {vdd})
xdrv tap8_q tap14_q tap20_q tap26_q cca_q ccb_q tap8 tap14 tap20 tap26 cca ccb vdl 0 lesta_ctrl_drivers

xdut inp inn outp outn vocm ibias tap8 tap14 tap20 tap26 cca ccb vdd 0 lesta

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
save vocm_source outp outn

* power up and read the output common mode at 20 us
* A 40 ns step limit reads the same error as 10 ns within 0.1 uV (tt, ff_hot and ss_cold with
* their 30 samples) in a third of the time.
tran 10n 20u 0 40n
let error = abs((v(outp) + v(outn)) / 2 - v(vocm_source))
meas tran error_v find error at=20u
let vocm_err_mv = error_v * 1e3
print vocm_err_mv
.endc

.end

LESTA core, open loop into its load

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* differential drive at the summing nodes' DC level
* The sense sources carry the input current that gives the input capacitance.
.param vx_dc = 0.536
vdrive drive 0 dc 0 ac 1
vxcm xcm 0 {vx_dc}
edrivep xp_drive xcm drive 0 0.5
edriven xn_drive xcm drive 0 -0.5
vsensep xp_drive xp 0
vsensen xn_drive xn 0
xcore xp xn outp outn outp outn d1p d1n vocm ibias vdd 0 lesta_core
xccsw outp outn d1p d1n 0 0 vdd 0 lesta_ccsw

* feedback network as the output's load
* Its summing nodes stay apart from the core, so the loop is open.
vcm cm 0 {vcm_in}
rsp cm inp 10
rsn cm inn 10
xfb inp inn fxp fxn outp outn 0 0 vdd 0 vdd 0 lesta_fb

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* open-loop gain and input current
ac dec 20 10 1g
let a_re = real(v(outp) - v(outn))
let a_im = imag(v(outp) - v(outn))
let y_re = real(i(vsensep))
let y_im = imag(i(vsensep))
wrdata openloop_ac.txt a_re a_im y_re y_im
.endc

.end

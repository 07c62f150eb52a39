LESTA core, open loop with a tone

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* Gear integration, as in the hd3 bench
.option method=gear

* tones at 1 and 10 MHz, one at a time
* Each rises over two periods from a cosine start, so that the dominant pole's tail is small
* by the window; the fit in the model takes out what is left.
vlevel1 level1 0 dc 0
vlevel10 level10 0 dc 0
bshape1 shape1 0 v = v(level1) * cos(2*pi*1e6*time) * (time < 2e-6 ? 0.5 - 0.5*cos(pi*time/2e-6) : 1)
bshape10 shape10 0 v = v(level10) * cos(2*pi*1e7*time) * (time < 2e-7 ? 0.5 - 0.5*cos(pi*time/2e-7) : 1)
vdrive drive shape_sum dc 0 ac 1
bsum shape_sum 0 v = v(shape1) + v(shape10)

* drive at the summing nodes' DC level
.param vx_dc = 0.536
vxcm xcm 0 {vx_dc}
edrivep xp xcm drive 0 0.5
edriven xn xcm drive 0 -0.5
xcore xp xn outp outn outp outn d1p d1n vocm ibias vdd 0 lesta_core
xccsw outp outn d1p d1n 0 0 vdd 0 lesta_ccsw

* feedback network as the output's load, loop open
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
save outp outn

* size each tone for 400 mVpp differential out
ac lin 1 1meg 1meg
let level = 0.2 / mag(v(outp) - v(outn))
set level1 = $&level
ac lin 1 10meg 10meg
let level = 0.2 / mag(v(outp) - v(outn))
set level10 = $&level

* 1 MHz
alter vlevel1 dc = $level1
tran 2n 7u 4.9u 2n
linearize outp outn
let vod = v(outp) - v(outn)
wrdata tone_1meg.txt vod

* 10 MHz
alter vlevel1 dc = 0
alter vlevel10 dc = $level10
tran 0.5n 2.5u 1.95u 0.5n
linearize outp outn
let vod = v(outp) - v(outn)
wrdata tone_10meg.txt vod
.endc

.end

LESTA closed loop, noise and gain

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* differential source, noiseless 10 ohm halves
vdiff diff 0 dc 0 ac 1
vcm cm 0 {vcm_in}
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rsp inp_source inp 10 noisy=0
rsn inn_source inn 10 noisy=0

* amplifier at 20 dB, wired as in lesta.spice
xcore xp xn outp outn outp outn d1p d1n vocm ibias vdd 0 lesta_core
xccsw outp outn d1p d1n 0 0 vdd 0 lesta_ccsw
xfb inp inn xp xn outp outn 0 0 vdd 0 vdd 0 lesta_fb

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point for the other decks
op
let x_dc = (v(xp) + v(xn)) / 2
let d1_dc = (v(d1p) + v(d1n)) / 2
print x_dc d1_dc

* closed-loop gain
ac dec 20 10 1g
let g_re = real(v(outp) - v(outn))
let g_im = imag(v(outp) - v(outn))
wrdata closed_ac.txt g_re g_im

* input-referred density
noise v(outp,outn) vdiff dec 20 1k 100meg
setplot noise1
let s_in = inoise_spectrum^2
wrdata closed_noise.txt s_in
.endc

.end

LESTA core, input-referred noise

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* noiseless feedback at the measured resistances
* Only the core is noisy, and the test source sits in series with its inputs, so inoise is
* the core's own differential density.
.param r_in = 1k
.param r_fb = 10k
vcm cm 0 {vcm_in}
rsp cm inp 10 noisy=0
rsn cm inn 10 noisy=0
rinp inp fxp {r_in} noisy=0
rinn inn fxn {r_in} noisy=0
rfbp fxp outn {r_fb} noisy=0
rfbn fxn outp {r_fb} noisy=0
vtest test 0 dc 0 ac 1
etestp xp fxp test 0 0.5
etestn xn fxn test 0 -0.5
xcore xp xn outp outn outp outn d1p d1n vocm ibias vdd 0 lesta_core
xccsw outp outn d1p d1n 0 0 vdd 0 lesta_ccsw

* channel filter load, noiseless
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vtest dec 20 1k 100meg
setplot noise1
let s_ota = inoise_spectrum^2
wrdata otanoise.txt s_ota
.endc

.end

LESTA open-loop third harmonic of the core at 1 MHz

.include ../circuits/lesta.spice

* Gear integration, as in the closed-loop bench
.option method=gear

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* input common mode
vcm cm 0 {vcm_in}

* 1 MHz tone
* The tone rises over two periods from a cosine start, because a tone that starts
* abruptly leaves a slow tail in the open-loop core that leaks into the FFT.
vlevel level 0 dc 1m
bshape shape 0 v = v(level) * cos(2*pi*1e6*time) * (time < 2e-6 ? 0.5 - 0.5*cos(pi*time/2e-6) : 1)
vtone tone shape dc 0 ac 1

* open-loop core at 20 dB
* Its own feedback network holds the operating point where the closed loop has it.
* The 1 F capacitors pin the summing nodes to the tone above a fraction of a hertz,
* so the loop is open at 1 MHz while the outputs still see Rf, as in the closed loop.
eopenp open_drivep 0 tone 0 0.5
eopenn open_driven 0 tone 0 -0.5
ccouplep open_drivep xp 1
ccouplen open_driven xn 1
rsp cm inp 10
rsn cm inn 10
xfb inp inn xp xn outp outn 0 0 vdd 0 vdd 0 lesta_fb
xcore xp xn outp outn outp outn d1p d1n vocm ibias vdd 0 lesta_core
xccsw outp outn d1p d1n 0 0 vdd 0 lesta_ccsw

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
save outp outn

* size the tone for 400 mVpp differential out
ac lin 1 1meg 1meg
let level_open = 0.2 / mag(v(outp) - v(outn))
alter vlevel dc = $&level_open

* run to 12 us and write the last five periods and a margin
* The window opens at 7 us, once the open-loop core's start-up tail is small enough
* for the post script's drift check at every corner.
tran 1n 12u 6.9u 1n
linearize outp outn
let outp_open = outp
let outn_open = outn
set wr_singlescale
set wr_vecnames
wrdata hd3_open_wave.txt outp_open outn_open
.endc

.end

LESTA third harmonic at 1 MHz, every gain step

.include ../circuits/lesta.spice

* Gear integration
* With extracted cores, trapezoidal steps rang and each time point took about
* 13 Newton iterations at tt, five times as long. The figures agree within 0.12 dB.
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
* The tone rises over two periods from a cosine start, so the loop sees no step. The
* control section sets its level for 400 mVpp out, and the series source carries the
* ac drive that measures the gain.
vlevel level 0 dc 10m
bshape shape 0 v = v(level) * cos(2*pi*1e6*time) * (time < 2e-6 ? 0.5 - 0.5*cos(pi*time/2e-6) : 1)
vtone tone shape dc 0 ac 1
einp inp_source cm tone 0 0.5
einn inn_source cm tone 0 -0.5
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
save outp outn vdd

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* run each gain step
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs

  * size the tone for 400 mVpp differential out
  ac lin 1 1meg 1meg
  let level_closed = 0.2 / mag(v(outp) - v(outn))
  alter vlevel dc = $&level_closed

  * run to 8 us and keep the last four periods and a margin
  * The closed loop has settled from the tone's rise well before the window opens at 4 us,
  * and hd3_fft.py refuses a window that still drifts. Steps of 2 ns (500 a period) give
  * the figures of 1 ns steps over five periods within 0.01 dB at the ten crossings and
  * every step, and take 80 s against 189 s at ff_hot (signoff sim, 2026-12-26).
  tran 2n 8u 3.9u 2n
  linearize outp outn
  set plot_step{$step} = $curplot
end

* write every step on the 20 dB step's time grid
* Each window was linearized on the same 2 ns grid, so the steps share one time column.
setplot $plot_step20
let outp_step8 = {$plot_step8}.outp
let outn_step8 = {$plot_step8}.outn
let outp_step14 = {$plot_step14}.outp
let outn_step14 = {$plot_step14}.outn
let outp_step26 = {$plot_step26}.outp
let outn_step26 = {$plot_step26}.outn
set wr_singlescale
set wr_vecnames
wrdata hd3_wave.txt outp outn outp_step8 outn_step8 outp_step14 outn_step14 outp_step26 outn_step26
.endc

.end

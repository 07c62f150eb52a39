LESTA feedback network alone: closed-loop gain of each step around an ideal amplifier

.include ../circuits/lesta_fb.spice

* supplies and a quiet input common mode
vdd vdd 0 {vdd}
vcm cm 0 {vcm_in}
vocm ocm 0 {vocm}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5

* ideal amplifier, differential gain 1e6, outputs about vocm
eoutp outp ocm xp xn 5e5
eoutn outn ocm xn xp 5e5

xdut inp inn xp xn outp outn tap8 tap14 tap20 tap26 vdd 0 lesta_fb

* switch gates and the legs' controls, set by the step script
vtap8 tap8 0 0
vtap14 tap14 0 0
vtap20 tap20 0 {vdd}
vtap26 tap26 0 0
vcca cca 0 0
vccb ccb 0 0

.control
set num_threads=1
save outp outn vdd

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* measure each step against 20 log(Rf / Ri), keeping the worst in a variable across plots
set worst = 0
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs
  op
  ac lin 1 100k 100k
  let gain = db(v(outp) - v(outn))
  let ratio = 2.5
  if $step = 14
    let ratio = 5
  end
  if $step = 20
    let ratio = 10
  end
  if $step = 26
    let ratio = 20
  end
  let err = real(gain) - 20 * log10(ratio)
  echo "step{$step}_fb_gain_err_db = $&err"
  let prev = $worst
  if abs(err) > prev
    let size = abs(err)
    set worst = "$&size"
  end
end

echo "fb_gain_err_db = $worst"
.endc
.end

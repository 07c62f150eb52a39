LESTA input-referred noise

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* differential source
* One source drives both sides in antiphase through ideal halves, so that
* .noise refers the output noise to the differential EMF.
vdiff diff 0 dc 0 ac 1
vcm cm 0 {vcm_in}
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5

* source impedance, noiseless so that the figure is LESTA's own
rsp inp_source inp 10 noisy=0
rsn inn_source inn 10 noisy=0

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

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* run each gain step
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs

  * sweep the input-referred density
  * 20 points a decade from 1 kHz puts a point exactly on 1 MHz.
  noise v(outp,outn) vdiff dec 20 1k 3meg

  * take this run's spectrum
  * The run leaves its integral as the current plot and its spectrum just before it. The
  * spectrum's vectors are read by name, and the integral has none of them, so a plot
  * taken in the wrong order stops the run rather than mixing the steps up.
  setplot previous
  echo "step $step spectrum from $curplot ($curplotname)"
  let points = length(frequency)
  let floor = inoise_spectrum[points - 1]
  let density = 0
  let corner_hz = 0
  let k = 0
  while k < points
    if abs(frequency[k] / 1e6 - 1) < 1e-6
      let density = inoise_spectrum[k] * 1e9
    end
    if inoise_spectrum[k] > sqrt(2) * floor
      let corner_hz = frequency[k]
    end
    let k = k + 1
  end

  * report the density at 1 MHz
  if density > 0
    let {$tag}vn_in_1mhz = density
    print {$tag}vn_in_1mhz
  else
    echo "no sweep point at 1 MHz"
    echo "{$tag}vn_in_1mhz = failed"
  end

  * report the flicker corner
  * The density at 3 MHz stands for the white floor, and the corner is the last point of
  * the sweep where the density is sqrt(2) above it, so flicker and white power meet there.
  let {$tag}flicker_corner_khz = corner_hz / 1e3
  print {$tag}flicker_corner_khz
end
.endc

.end

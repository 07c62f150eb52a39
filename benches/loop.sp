LESTA loop gain, differential and common mode

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* quiet inputs
vinp inp_source 0 {vcm_in}
vinn inn_source 0 {vcm_in}
rsp inp_source inp 10
rsn inn_source inn 10

* core and feedback wired apart
* The core's outputs drive outp and outn only through the probes, and its sense
* pins sit on the far side of them, so both loops break at the same place. The
* Miller legs stay on the core's side, because they close a local loop of the OTA.
xcore xp xn drivep driven outp outn d1p d1n vocm ibias vdd 0 lesta_core
xccsw drivep driven d1p d1n cca ccb vdd 0 lesta_ccsw
xfb inp inn xp xn outp outn tap8 tap14 tap20 tap26 vdd 0 lesta_fb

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

* loop probes
vprobep drivep outp dc 0 ac 0
vproben driven outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
save drivep driven outp outn vprobep#branch vproben#branch vdd

* read the gate level
op
let gate_level = v(vdd)
set gate = "$&gate_level"

* run each gain step
foreach step 8 14 20 26
  source $ROOT/benches/gain_step.ngs

  * differential loop, voltage injection
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @iproben[acphase] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 180
  ac dec 40 10 10g
  let tv_dm = -(v(drivep) - v(driven)) / (v(outp) - v(outn))
  set plot_tv_dm = $curplot

  * differential loop, current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac dec 40 10 10g
  let probe = i(vprobep) - i(vproben)
  let ti_dm = -probe / (2 + probe)
  set plot_ti_dm = $curplot

  * common-mode loop, current injection
  alter @iproben[acphase] = 0
  ac dec 40 10 10g
  let probe = i(vprobep) + i(vproben)
  let ti_cm = -probe / (2 + probe)
  set plot_ti_cm = $curplot

  * common-mode loop, voltage injection
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 0
  ac dec 40 10 10g
  let tv_cm = -(v(drivep) + v(driven)) / (v(outp) + v(outn))

  * combine the two injections
  * Middlebrook's formula ("Measurement of loop gain in feedback systems") takes both
  * runs, so the loading on either side of the probe drops out.
  let tv_dm = {$plot_tv_dm}.tv_dm
  let ti_dm = {$plot_ti_dm}.ti_dm
  let ti_cm = {$plot_ti_cm}.ti_cm
  let loop_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
  let loop_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
  let mag_dm = db(loop_dm)
  let mag_cm = db(loop_cm)
  let phase_dm = 180 / pi * cph(loop_dm)
  let phase_cm = 180 / pi * cph(loop_cm)

  * find the crossovers
  meas ac {$tag}fc_dm when mag_dm=0 fall=1
  meas ac {$tag}fc_cm when mag_cm=0 fall=1
  meas ac {$tag}phase_fc_dm find phase_dm at={$tag}fc_dm
  meas ac {$tag}phase_fc_cm find phase_cm at={$tag}fc_cm
  let {$tag}fc_dm_mhz = {$tag}fc_dm / 1e6
  let {$tag}fc_cm_mhz = {$tag}fc_cm / 1e6
  print {$tag}fc_dm_mhz {$tag}fc_cm_mhz

  * report margins of negative loops only
  * A loop whose gain is not near 0 degrees at the lowest frequency is positive
  * feedback or wired wrong, and its phase at crossover means nothing.
  if abs(phase_dm[0]) < 45
    let {$tag}pm_dm_deg = 180 + {$tag}phase_fc_dm
    print {$tag}pm_dm_deg
  else
    echo "differential loop gain is not positive at low frequency"
    echo "{$tag}pm_dm_deg = failed"
  end
  if abs(phase_cm[0]) < 45
    let {$tag}pm_cm_deg = 180 + {$tag}phase_fc_cm
    print {$tag}pm_cm_deg
  else
    echo "common-mode loop gain is not positive at low frequency"
    echo "{$tag}pm_cm_deg = failed"
  end
end
.endc

.end

LESTA gain-step changes under a tone, with the control logic in d_cosim

.include ../circuits/lesta.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* output common-mode reference
vocm vocm_source 0 {vocm}
rocm vocm_source vocm 1k

* 20 mVpp differential tone at 1 MHz
vinp inp_source 0 sin({vcm_in} 5m 1meg)
vinn inn_source 0 sin({vcm_in} -5m 1meg)
rsp inp_source inp 10
rsn inn_source inn 10

* clock, reset and code
* Reset falls after t = 0, since a reset low from the start fires no edge in the logic.
* Its release and each code bit move 5 ns after a clock edge, as from a flop on the same
* clock, so the logic acts on the next edge at 6, 12, 18 and 24 us (codes 2, 3, 1, 0, 2).
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 505n 0 506n {vdd})
vgain1 gain1 0 pwl(0 {vdd} 11.955u {vdd} 11.956u 0 23.955u 0 23.956u {vdd})
vgain0 gain0 0 pwl(0 0 5.955u 0 5.956u {vdd} 17.955u {vdd} 17.956u 0)

* control logic
* d_cosim runs the routed lesta_ctrl without its output cells (make flow writes the netlist,
* and the control section compiles it into the run folder, where d_cosim loads it); its
* bridges feed the output cells' inputs alone. The output cells, at transistor level from
* the kit's SPICE, drive the switch gates from the logic's supply vdl.
abridge_in [clk rst_n gain1 gain0] [d_clk d_rst_n d_gain1 d_gain0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
actl [d_clk d_rst_n d_gain1 d_gain0] [d_tap26 d_tap20 d_tap14 d_tap8 d_ccb d_cca] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["ctl"]
abridge_out [d_tap26 d_tap20 d_tap14 d_tap8 d_ccb d_cca] [tap26_q tap20_q tap14_q tap8_q ccb_q cca_q] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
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
option interp
save inp_source inn_source outp outn

* compile the logic
* d_cosim hangs without its program, so a failed compile leaves no ctl.ready and the
* source line ends the run.
shell $ROOT/benches/logic/run.sh cosim
source ctl.ready

tran 5n 30u 0 5n

* check the grid
* interp puts every point on the 5 ns grid, so a tone period is 200 points and each
* window below is a slice of whole periods.
if length(time) = 6001
  let cm = (v(outp) + v(outn)) / 2
  let cm_settled = mean(cm[800,1199])

  * take the fundamental of each tone period
  * The logic acts at 6, 12, 18 and 24 us (points 1200, 2400, 3600 and 4800). The gain
  * is read over four periods from 2 us after each change, the common mode over five
  * from 1 us, and the first microsecond against the tone and common mode settled there.
  let omega = 2 * pi * 1meg
  let source = v(inp_source) - v(inn_source)
  let output = v(outp) - v(outn)
  let source_sin = source * sin(omega * time)
  let source_cos = source * cos(omega * time)
  let output_sin = output * sin(omega * time)
  let output_cos = output * cos(omega * time)
  compose changes values 1200 2400 3600 4800
  compose ratios values 20 5 2.5 10
  let nominal_db = 20 * log10(ratios)

  let mode_gain_err_db = 0
  let mode_cm_dev_mv = 0
  let mode_cm_first_mv = 0
  let mode_diff_first_mv = 0
  let window = 0
  foreach step 26 14 8 20
    let change = changes[window]
    let step_gain_err_db = 0
    let period = 0
    while period < 4
      let first = change + 400 + 200 * period
      let last = first + 199
      let source_power = mean(source_sin[first,last])^2 + mean(source_cos[first,last])^2
      let output_power = mean(output_sin[first,last])^2 + mean(output_cos[first,last])^2
      let error = 10 * log10(output_power / source_power) - nominal_db[window]
      if abs(error) > abs(step_gain_err_db)
        let step_gain_err_db = error
      end
      let period = period + 1
    end

    let first = change + 200
    let last = change + 1199
    let step_cm_dev_mv = 1000 * vecmax(abs(cm[first,last] - cm_settled))

    * the first microsecond against the settled tone and common mode
    source $ROOT/benches/first_us.ngs
    let step_diff_first_mv = first_diff_mv
    let step_cm_first_mv = first_cm_mv

    echo "step{$step}_gain_err_db = $&step_gain_err_db"
    echo "step{$step}_cm_dev_mv = $&step_cm_dev_mv"
    echo "step{$step}_cm_first_mv = $&step_cm_first_mv"
    echo "step{$step}_diff_first_mv = $&step_diff_first_mv"
    if abs(step_gain_err_db) > mode_gain_err_db
      let mode_gain_err_db = abs(step_gain_err_db)
    end
    if step_cm_dev_mv > mode_cm_dev_mv
      let mode_cm_dev_mv = step_cm_dev_mv
    end
    if step_cm_first_mv > mode_cm_first_mv
      let mode_cm_first_mv = step_cm_first_mv
    end
    if step_diff_first_mv > mode_diff_first_mv
      let mode_diff_first_mv = step_diff_first_mv
    end
    let window = window + 1
  end
  print mode_gain_err_db mode_cm_dev_mv mode_cm_first_mv mode_diff_first_mv
else
  echo "the output is not on the 5 ns grid"
  echo "mode_gain_err_db = failed"
  echo "mode_cm_dev_mv = failed"
  echo "mode_cm_first_mv = failed"
  echo "mode_diff_first_mv = failed"
end
.endc

.end

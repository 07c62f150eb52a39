LESTA gain-step changes that the mode bench leaves out, with the control logic in d_cosim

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
* The codes run 2, 1, 3, 2, 0, 3, 0, 1, 2, the eight changes that the mode bench does not make.
* Each code bit moves 5 ns after a clock edge, so the logic acts at 6, 12, ... 48 us.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 505n 0 506n {vdd})
vgain1 gain1 0 pwl(0 {vdd} 5.955u {vdd} 5.956u 0 11.955u 0 11.956u {vdd} 23.955u {vdd} 23.956u 0
+ 29.955u 0 29.956u {vdd} 35.955u {vdd} 35.956u 0 47.955u 0 47.956u {vdd})
vgain0 gain0 0 pwl(0 0 5.955u 0 5.956u {vdd} 17.955u {vdd} 17.956u 0 29.955u 0 29.956u {vdd}
+ 35.955u {vdd} 35.956u 0 41.955u 0 41.956u {vdd} 47.955u {vdd} 47.956u 0)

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
save inp_source inn_source outp outn vdd tap8 tap14 tap20 tap26 cca ccb

* compile the logic
* d_cosim hangs without its program, so a failed compile leaves no ctl.ready and the
* source line ends the run.
shell $ROOT/benches/logic/run.sh cosim
source ctl.ready

tran 5n 54u 0 5n

* check the grid
* interp puts every point on the 5 ns grid, so a tone period is 200 points and each
* window below is a slice of whole periods.
if length(time) = 10801
  let cm = (v(outp) + v(outn)) / 2
  let cm_settled = mean(cm[800,1199])

  * take the fundamental of each tone period
  let omega = 2 * pi * 1meg
  let source = v(inp_source) - v(inn_source)
  let output = v(outp) - v(outn)
  let source_sin = source * sin(omega * time)
  let source_cos = source * cos(omega * time)
  let output_sin = output * sin(omega * time)
  let output_cos = output * cos(omega * time)
  compose steps values 14 26 20 8 26 8 14 20
  compose ratios values 5 20 10 2.5 20 2.5 5 10

  let mode_all_gain_err_db = 0
  let mode_all_cm_dev_mv = 0
  let mode_all_cm_first_mv = 0
  let mode_all_diff_first_mv = 0
  let gate_errors = 0
  let window = 0
  foreach move 2to1 1to3 3to2 2to0 0to3 3to0 0to1 1to2
    let change = 1200 * (window + 1)
    let step = steps[window]
    let nominal_db = 20 * log10(ratios[window])

    * read the gain over four periods from 2 us after the change
    let move_gain_err_db = 0
    let period = 0
    while period < 4
      let first = change + 400 + 200 * period
      let last = first + 199
      let source_power = mean(source_sin[first,last])^2 + mean(source_cos[first,last])^2
      let output_power = mean(output_sin[first,last])^2 + mean(output_cos[first,last])^2
      let error = 10 * log10(output_power / source_power) - nominal_db
      if abs(error) > abs(move_gain_err_db)
        let move_gain_err_db = error
      end
      let period = period + 1
    end

    * read the common mode over five periods from 1 us after the change
    let first = change + 200
    let last = change + 1199
    let move_cm_dev_mv = 1000 * vecmax(abs(cm[first,last] - cm_settled))

    * the first microsecond against the settled tone and common mode
    source $ROOT/benches/first_us.ngs
    let move_diff_first_mv = first_diff_mv
    let move_cm_first_mv = first_cm_mv

    * read the switch gates back at the end of the window
    * Exactly the step's tap is high, cca at 14 and 8 dB, ccb at 8 dB.
    let high = v(vdd)[last] / 2
    let closed = (v(tap8)[last] gt high) + 2 * (v(tap14)[last] gt high)
    let closed = closed + 4 * (v(tap20)[last] gt high) + 8 * (v(tap26)[last] gt high)
    let closed = closed + 16 * (v(cca)[last] gt high) + 32 * (v(ccb)[last] gt high)
    let wanted = 1 * (step eq 8) + 2 * (step eq 14) + 4 * (step eq 20) + 8 * (step eq 26)
    let wanted = wanted + 16 * (step lt 20) + 32 * (step eq 8)
    if closed ne wanted
      let gate_errors = gate_errors + 1
      echo "gates after $move: $&closed, wanted $&wanted"
    end

    echo "move{$move}_gain_err_db = $&move_gain_err_db"
    echo "move{$move}_cm_dev_mv = $&move_cm_dev_mv"
    echo "move{$move}_cm_first_mv = $&move_cm_first_mv"
    echo "move{$move}_diff_first_mv = $&move_diff_first_mv"
    if abs(move_gain_err_db) > mode_all_gain_err_db
      let mode_all_gain_err_db = abs(move_gain_err_db)
    end
    if move_cm_dev_mv > mode_all_cm_dev_mv
      let mode_all_cm_dev_mv = move_cm_dev_mv
    end
    if move_cm_first_mv > mode_all_cm_first_mv
      let mode_all_cm_first_mv = move_cm_first_mv
    end
    if move_diff_first_mv > mode_all_diff_first_mv
      let mode_all_diff_first_mv = move_diff_first_mv
    end
    let window = window + 1
  end
  print mode_all_gain_err_db mode_all_cm_dev_mv mode_all_cm_first_mv mode_all_diff_first_mv gate_errors
else
  echo "the output is not on the 5 ns grid"
  echo "mode_all_gain_err_db = failed"
  echo "mode_all_cm_dev_mv = failed"
  echo "mode_all_cm_first_mv = failed"
  echo "mode_all_diff_first_mv = failed"
  echo "gate_errors = failed"
end
.endc

.end

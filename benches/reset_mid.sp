LESTA asynchronous reset in the middle of a gain change, with the routed logic's cells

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
* Power-up reset as in the mode bench, then code 0 (8 dB) from the edge at 6 us and code 3
* (26 dB) from the edge at 12 us. That sequence closes tap26 at 12.00 us, opens tap8 at
* 12.05 us and would drop both legs at 12.10 us; reset falls between, at 12.075 us, with
* tap26 and both legs closed, and the code goes back to 2 (20 dB) with it. Reset sets
* tap20 and clears the rest at once: tap26 opens as tap20 closes, and the legs open. It is
* released 5 ns after the edge at 12.5 us.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 505n 0 506n {vdd} 12.075u {vdd} 12.076u 0 12.505u 0 12.506u {vdd})
vgain1 gain1 0 pwl(0 {vdd} 5.955u {vdd} 5.956u 0 11.955u 0 11.956u {vdd})
vgain0 gain0 0 pwl(0 0 11.955u 0 11.956u {vdd} 12.075u {vdd} 12.076u 0)

* control logic, as in the mode bench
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

* time with every tap open, and tap20 and tap26 closed together
* A tap counts as closed while its gate is above half the supply. From 12.06 us (after the
* 26 dB tap has closed and the 8 dB tap opened, before the reset) each integrator's node
* counts ns: topen while all four taps are open at once, tover while tap26, which reset
* opens, and tap20, which it closes, are both closed. Both are exact between the
* simulator's own steps rather than on the output grid, and hold zero in the operating point.
bopen 0 topen i = 1e9 * u(time - 12.06u) * u({vdd/2} - v(tap8)) * u({vdd/2} - v(tap14)) * u({vdd/2} - v(tap20)) * u({vdd/2} - v(tap26))
copen topen 0 1
ropen topen 0 1e15
bover 0 tover i = 1e9 * u(time - 12.06u) * u(v(tap20) - {vdd/2}) * u(v(tap26) - {vdd/2})
cover tover 0 1
rover tover 0 1e15

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
option interp
save inp_source inn_source outp outn vdd tap8 tap14 tap20 tap26 cca ccb topen tover

* compile the logic
* d_cosim hangs without its program, so a failed compile leaves no ctl.ready and the
* source line ends the run.
shell $ROOT/benches/logic/run.sh cosim
source ctl.ready

tran 5n 18.1u 0 5n

* check the grid
* interp puts every point on the 5 ns grid, so a tone period is 200 points.
if length(time) = 3621
  let cm = (v(outp) + v(outn)) / 2
  let cm_settled = mean(cm[800,1199])
  let omega = 2 * pi * 1meg
  let source = v(inp_source) - v(inn_source)
  let output = v(outp) - v(outn)
  let source_sin = source * sin(omega * time)
  let source_cos = source * cos(omega * time)
  let output_sin = output * sin(omega * time)
  let output_cos = output * cos(omega * time)

  * the switch gates just before reset and 1 us after it
  * Before: tap26 and both legs closed, the rest open. After: tap20 alone. (gt and lt, since
  * let reads > and < as redirections.)
  let half = v(vdd)[2414] / 2
  let before = (v(tap8)[2414] gt half) + (v(tap14)[2414] gt half) + (v(tap20)[2414] gt half)
  let before = before + (v(tap26)[2414] lt half) + (v(cca)[2414] lt half) + (v(ccb)[2414] lt half)
  let after = (v(tap8)[2615] gt half) + (v(tap14)[2615] gt half) + (v(tap20)[2615] lt half)
  let after = after + (v(tap26)[2615] gt half) + (v(cca)[2615] gt half) + (v(ccb)[2615] gt half)
  let reset_gate_errors = before + after

  * every tap open at once, and the exchanged taps closed together, from 12.06 us to the end
  let reset_open_ns = v(topen)[3620]
  let reset_overlap_ns = v(tover)[3620]

  * the tone gain over four periods from 2 us after reset, and the common mode over five
  * from 1 us, against 20 dB and the common mode settled at 20 dB before any change
  let change = 2415
  let reset_gain_err_db = 0
  let period = 0
  while period < 4
    let first = change + 400 + 200 * period
    let last = first + 199
    let source_power = mean(source_sin[first,last])^2 + mean(source_cos[first,last])^2
    let output_power = mean(output_sin[first,last])^2 + mean(output_cos[first,last])^2
    let error = 10 * log10(output_power / source_power) - 20 * log10(10)
    if abs(error) > abs(reset_gain_err_db)
      let reset_gain_err_db = error
    end
    let period = period + 1
  end
  let reset_gain_err_db = abs(reset_gain_err_db)
  let reset_cm_dev_mv = 1000 * vecmax(abs(cm[2615,3614] - cm_settled))

  * the first microsecond against the settled tone and common mode
  source $ROOT/benches/first_us.ngs
  let reset_diff_first_mv = first_diff_mv
  let reset_cm_first_mv = first_cm_mv

  print reset_gate_errors reset_open_ns reset_overlap_ns reset_gain_err_db reset_cm_dev_mv reset_diff_first_mv reset_cm_first_mv
else
  echo "the output is not on the 5 ns grid"
  echo "reset_gate_errors = failed"
  echo "reset_open_ns = failed"
  echo "reset_overlap_ns = failed"
  echo "reset_gain_err_db = failed"
  echo "reset_cm_dev_mv = failed"
  echo "reset_diff_first_mv = failed"
  echo "reset_cm_first_mv = failed"
end
.endc

.end

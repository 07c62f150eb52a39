LESTA asynchronous reset in the middle of a gain change, the routed logic's reset path at transistor level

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
* Power-up reset as in the mode bench, then code 0 (8 dB) from the edge at 1 us and code 3
* (26 dB) from the edge at 3 us. That sequence closes tap26 at 3.00 us, opens tap8 at
* 3.05 us and would drop both legs at 3.10 us; reset falls between, at 3.075 us, with tap26
* and both legs closed, and the code goes back to 2 (20 dB) with it. Reset sets tap20 and
* clears the rest at once: tap26 opens as tap20 closes, and the legs open. It is released
* 5 ns after the edge at 3.5 us. The flops at transistor level make every clock edge cost
* steps, so the run is kept to 9.1 us and the clock stops, low, after its edge at 3.8 us:
* by then the logic has left reset and holds 20 dB, and nothing else in the bench reads it.
vclock_run clock_run 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
bclk clk 0 v = v(clock_run) * u(3.83u - time)
vrst rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 505n 0 506n {vdd} 3.075u {vdd} 3.076u 0 3.505u 0 3.506u {vdd})
vgain1 gain1 0 pwl(0 {vdd} 0.955u {vdd} 0.956u 0 2.955u 0 2.956u {vdd})
vgain0 gain0 0 pwl(0 0 2.955u 0 2.956u {vdd} 3.075u {vdd} 3.076u 0)

* control logic
* d_cosim runs the routed lesta_ctrl without its reset path: the output cells, the flops behind
* them and the two buffers that carry reset to those flops are at transistor level from the
* kit's SPICE, on the logic's supply vdl, with the routed wires' capacitance and the input
* pins of the cells left in d_cosim on the nets that they read, so that the flops' own reset
* and set delays and the reset's two branches are simulated. make flow writes the section
* (flow/export.py), and the control section compiles the cut netlist into the run folder,
* where d_cosim loads it.
.include ../build/flow/lesta_ctrl_reset_logic.spice
vdl vdl 0 {vdd}

xdut inp inn outp outn vocm ibias tap8 tap14 tap20 tap26 cca ccb vdd 0 lesta

* channel filter load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 20k

.control
set num_threads=1
save inp_source inn_source outp outn vdd tap8 tap14 tap20 tap26 cca ccb

* compile the logic
* d_cosim hangs without its program, so a failed compile leaves no ctl_reset.ready and the
* source line ends the run.
shell $ROOT/benches/logic/run.sh cosim-reset
source ctl_reset.ready

tran 5n 9.1u 0 5n

* the taps' exchange, on the simulator's own steps
* Reset opens tap26 and closes tap20; a gate counts as closed above half the supply. The
* exchange time is tap20's rise through it less tap26's fall, both the first after 3.06 us:
* above zero every tap is open for that long (tap8 and tap14 are open by then, which the
* gate check below reads), below zero both taps are closed for that long. meas prints both
* instants, in s.
let half = v(vdd)[0] / 2
meas tran t26_open when v(tap26)=$&half fall=1 td=3.06u
meas tran t20_closed when v(tap20)=$&half rise=1 td=3.06u
let exchange_ns = 1e9 * (t20_closed - t26_open)
let open_ns = (abs(exchange_ns) + exchange_ns) / 2
let overlap_ns = (abs(exchange_ns) - exchange_ns) / 2
set open_ns = "$&open_ns"
set overlap_ns = "$&overlap_ns"

* put every vector on the 5 ns grid for the tone and the windows, in a new plot
linearize
let reset_open_ns = $open_ns
let reset_overlap_ns = $overlap_ns

if length(time) = 1821
  * reset falls at point 615; the common mode settles at 20 dB from then on, and its settled
  * value is taken over the last three tone periods (points 1215 to 1814)
  let cm = (v(outp) + v(outn)) / 2
  let cm_settled = mean(cm[1215,1814])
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
  let half = v(vdd)[614] / 2
  let before = (v(tap8)[614] gt half) + (v(tap14)[614] gt half) + (v(tap20)[614] gt half)
  let before = before + (v(tap26)[614] lt half) + (v(cca)[614] lt half) + (v(ccb)[614] lt half)
  let after = (v(tap8)[815] gt half) + (v(tap14)[815] gt half) + (v(tap20)[815] lt half)
  let after = after + (v(tap26)[815] gt half) + (v(cca)[815] gt half) + (v(ccb)[815] gt half)
  let reset_gate_errors = before + after

  * the tone gain over four periods from 2 us after reset, and the common mode over five
  * from 1 us, against 20 dB and the settled common mode
  let change = 615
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
  let reset_cm_dev_mv = 1000 * vecmax(abs(cm[815,1814] - cm_settled))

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

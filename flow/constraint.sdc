# lesta_ctrl timing constraints
# Figures from the architecture's section Release 2 (control logic): clk at 20 MHz; gain[1:0]
# and rst_n from flops on the same clock; tap[3:0] and cc[1:0] straight onto the switch gates.

current_design lesta_ctrl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
# the receiver's clock tree is not known: a quarter of a nanosecond of jitter and skew
set_clock_uncertainty 0.25 [get_clocks clk]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# gain[1:0] and rst_n come from flops on the same clock. Late: a dfxtp_1's clock-to-output
# at the slow corner (0.57 to 0.61 ns at light loads, ss 100 C 1.60 V), rounded up, and 0.5 ns
# of wire. Early, for the hold checks: its clock-to-output at the fast corner (0.17 ns,
# ff -40 C 1.95 V), rounded down, and no wire.
set inputs [get_ports {gain[0] gain[1] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_input_delay -clock clk -max 1.1 $inputs
set_input_delay -clock clk -min 0.15 $inputs

# Each output drives the gates of one pair of switches, estimated from W.L.Cox
# (8.4 fF/um2) and the overlaps, with 20 fF of wire: tap[0] (8 dB, 2 x 128/0.15 um) 0.50 pF,
# tap[1] (14 dB, 2 x 56) 0.22 pF, tap[2] (20 dB, 2 x 28) 0.12 pF, tap[3] (26 dB, 2 x 14)
# 0.07 pF, cc[0] and cc[1] (2 x 20/0.15 um and the leg's inverter) 0.10 pF. The mode
# benches run the real gates.
set_load 0.50 [get_ports {tap[0]}]
set_load 0.22 [get_ports {tap[1]}]
set_load 0.12 [get_ports {tap[2]}]
set_load 0.07 [get_ports {tap[3]}]
set_load 0.10 [get_ports {cc[0] cc[1]}]

# The sequence keeps one clock between switch actions (the new tap closes a clock before
# the old one opens), so each gate must have moved within half a clock of its edge.
set outputs [get_ports {tap[*] cc[*]}]
set_output_delay -clock clk -max [expr {$period / 2}] $outputs
set_output_delay -clock clk -min 0 $outputs

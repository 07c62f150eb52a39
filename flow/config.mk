# lesta_ctrl through the kit's stock OpenROAD flow, sky130hd
# Run by flow/run.sh (make flow), which sets LESTA_ROOT and keeps every output under build/flow.

export DESIGN_NAME     = lesta_ctrl
export DESIGN_NICKNAME = lesta_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(LESTA_ROOT)/rtl/lesta_ctrl.sv
export SDC_FILE      = $(LESTA_ROOT)/flow/constraint.sdc
# SystemVerilog (always_ff, logic, automatic functions): Yosys's built-in slang reader
export SYNTH_HDL_FRONTEND = slang

# A block of a few cells needs a fixed die: with a utilisation alone the stock power grid
# finds no room for its met4 straps (PDN-0185). 80 um of core holds the grid's straps with
# the cells between them.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90

# Repair and report at the slow and the fast corner, not at the typical one alone. The
# amplifier's supply runs from 1.62 to 1.98 V and -40 to 85 C; the kit's Liberty nearest
# outside that range is ss 100 C 1.60 V (slow) and ff -40 C 1.95 V (fast).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# the hold repair after the clock tree aims for 0.1 ns to spare (the routed block's own
# parasitics then take a few ps of it)
export HOLD_SLACK_MARGIN = 0.1

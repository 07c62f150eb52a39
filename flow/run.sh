#!/usr/bin/env bash
# Harden lesta_ctrl with the kit's stock OpenROAD flow into build/flow
# Runs the flow from the RTL (flow/config.mk), the setup and hold slack of the routed block at
# the slow and the fast corner (flow/report.tcl), and writes what the decks take from it
# (flow/export.py). The flow runs on two threads, beside the layout.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/lesta_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$work" || exit 1
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" \
  "$work/lesta_ctrl_timing.rpt" "$work/lesta_ctrl_cosim.v" "$work/lesta_ctrl_cells.spice"

echo "== OpenROAD flow: lesta_ctrl on sky130hd (log in build/flow/flow.log)"
# The flow's own make runs alone: its rules are not written for parallel jobs, so make's
# flags from a caller (make -j2 layout flow) are dropped.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" LESTA_ROOT="$root" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "the OpenROAD flow failed"
  exit 1
fi

# setup and hold slack, one corner at a time, with the Liberty that flow/config.mk gives
# that corner
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(printf 'show:\n\t@echo $(%s)\n' "$variable" |
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -f "$root/flow/config.mk" -f - show)
  if [ ! -f "$liberty" ]; then
    echo "flow/config.mk gives no Liberty file for the $corner corner ($variable: '$liberty')"
    exit 1
  fi
  if ! FLOW_RESULTS="$results" LESTA_CORNER=$corner LESTA_LIBERTY="$liberty" \
      TIMING_REPORT="$work/lesta_ctrl_timing.rpt" \
      openroad -no_init -exit "$root/flow/report.tcl" >"$work/timing_$corner.log" 2>&1; then
    tail -20 "$work/timing_$corner.log"
    echo "the timing report at the $corner corner failed"
    exit 1
  fi
done
cat "$work/lesta_ctrl_timing.rpt"

# the netlists for d_cosim, and the SPICE of the output cells and of the reset path
python3 "$root/flow/export.py" "$results/6_final.v" "$lib/spice/sky130_fd_sc_hd.spice" "$work" \
    "$results/6_final.spef" "$lib/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" || {
  echo "flow/export.py failed"
  exit 1
}

#!/usr/bin/env bash
# Logic bench runner
set -u

bench=${1:-}
root=$(cd "$(dirname "$0")/../.." && pwd)

# Compile the flow's netlist for d_cosim in the current folder
# The mode benches take the routed lesta_ctrl without its output cells, the reset bench
# (cosim-reset, program ctl_reset) the one without its whole reset path; the decks hold
# those cells at transistor level (flow/export.py). Icarus runs the rest with the kit's cell
# models. The deck sources the program's .ready file, so a failed compile ends the run where
# d_cosim would hang.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
case "$bench" in
  cosim)       netlist=lesta_ctrl_cosim.v;       program=ctl ;;
  cosim-reset) netlist=lesta_ctrl_reset_cosim.v; program=ctl_reset ;;
esac
if [ "$bench" = cosim ] || [ "$bench" = cosim-reset ]; then
  rm -f "$program" "$program.ready"
  if [ ! -f "$root/build/flow/$netlist" ]; then
    echo "no build/flow/$netlist: run make flow before the mode and reset benches" >&2
    exit 1
  fi
  echo "compiling the routed lesta_ctrl ($netlist) for d_cosim"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$program" -s lesta_ctrl \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$root/build/flow/$netlist" || exit 1
  printf '*ng_script\necho "the routed lesta_ctrl compiled for d_cosim"\n' >"$program.ready"
  exit 0
fi

# The self-checking bench runs on the RTL and on the flow's final netlist (every cell, with
# the kit's functional models and a unit delay a cell); the reset test, whose checks start
# the instant that reset falls, runs on the RTL.
sources=("$root/rtl/lesta_ctrl.sv")
defines=()
case "$bench" in
  ctrl)  top=lesta_ctrl_tb;       figure=ctrl_failures;  word=failures ;;
  gates) top=lesta_ctrl_tb;       figure=gates_failures; word=failures
         final=$root/build/flow/results/sky130hd/lesta_ctrl/base/6_final.v
         if [ ! -f "$final" ]; then
           echo "no build/flow/results/sky130hd/lesta_ctrl/base/6_final.v: run make flow" >&2
           exit 1
         fi
         sources=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$final")
         defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1") ;;
  reset) top=lesta_ctrl_reset_tb; figure=reset_unknowns; word=unknowns ;;
  *) echo "usage: benches/logic/run.sh ctrl|gates|reset|cosim|cosim-reset" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out" || exit 1

# Compile the logic with its bench
echo "compiling $top"
if ! iverilog -g2012 -Wall "${defines[@]}" -o "$out/$bench.vvp" -s "$top" \
    "${sources[@]}" "$root/benches/logic/$top.sv" >"$out/$bench.compile.log" 2>&1; then
  cat "$out/$bench.compile.log" >&2
  echo "$top: compilation failed" >&2
  exit 1
fi

# Run it and read its report line
echo "running $top"
if ! vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1; then
  tail -20 "$out/$bench.log" >&2
  echo "$top: simulation failed" >&2
  exit 1
fi
grep -E '^(FAIL|UNKNOWN) ' "$out/$bench.log" | head -20

report=$(grep -E "^$top: [0-9]+ checks, " "$out/$bench.log" | tail -1)
count=$(echo "$report" | sed -n -E "s/.*, ([0-9]+) $word\$/\\1/p")
checks=$(echo "$report" | sed -n -E 's/^[^:]*: ([0-9]+) checks, .*/\1/p')
if [ -z "$count" ] || [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
  tail -20 "$out/$bench.log" >&2
  echo "$top: no report line with checks and $word" >&2
  exit 1
fi

echo "$report"
echo "$figure = $count"

#!/usr/bin/env bash
# Logic bench runner
set -u

bench=${1:-}
root=$(cd "$(dirname "$0")/../.." && pwd)

# Compile the RTL for d_cosim in the current folder
# The deck sources ctl.ready, so a failed compile ends the run where d_cosim would hang.
if [ "$bench" = cosim ]; then
  rm -f ctl ctl.ready
  echo "compiling lesta_ctrl for d_cosim"
  iverilog -g2012 -o ctl "$root/rtl/lesta_ctrl.sv" || exit 1
  printf '*ng_script\necho "lesta_ctrl compiled for d_cosim"\n' >ctl.ready
  exit 0
fi

case "$bench" in
  ctrl)  top=lesta_ctrl_tb;       figure=ctrl_failures;  word=failures ;;
  reset) top=lesta_ctrl_reset_tb; figure=reset_unknowns; word=unknowns ;;
  *) echo "usage: benches/logic/run.sh ctrl|reset|cosim" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out" || exit 1

# Compile the RTL with its bench
echo "compiling $top"
if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" \
    "$root/rtl/lesta_ctrl.sv" "$root/benches/logic/$top.sv" >"$out/$top.compile.log" 2>&1; then
  cat "$out/$top.compile.log" >&2
  echo "$top: compilation failed" >&2
  exit 1
fi

# Run it and read its report line
echo "running $top"
if ! vvp -n "$out/$top.vvp" >"$out/$top.log" 2>&1; then
  tail -20 "$out/$top.log" >&2
  echo "$top: simulation failed" >&2
  exit 1
fi
grep -E '^(FAIL|UNKNOWN) ' "$out/$top.log" | head -20

report=$(grep -E "^$top: [0-9]+ checks, " "$out/$top.log" | tail -1)
count=$(echo "$report" | sed -n -E "s/.*, ([0-9]+) $word\$/\\1/p")
checks=$(echo "$report" | sed -n -E 's/^[^:]*: ([0-9]+) checks, .*/\1/p')
if [ -z "$count" ] || [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
  tail -20 "$out/$top.log" >&2
  echo "$top: no report line with checks and $word" >&2
  exit 1
fi

echo "$report"
echo "$figure = $count"

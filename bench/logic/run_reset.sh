#!/bin/sh
# run_reset.sh: gl_cal's reset test in Icarus. Builds under build/logic/, prints one line
# "reset_unknowns = N" and exits non-zero if the compile or the run fails, if an output has a wrong
# reset value, or if that line is missing. Logs: build/logic/reset_compile.log, reset_run.log.
# Icarus says "sorry: constant selects in always_* processes" for gl_cal's one-hot bit selects: it
# then makes those processes sensitive to the whole vector, which is still correct.
set -u
cd "$(dirname "$0")/../.." || exit 1
out=build/logic
mkdir -p "$out" || { echo "run_reset: cannot make $out" >&2; exit 1; }
rm -f "$out/reset_tb.vvp" "$out/reset_run.log"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" \
     bench/logic/reset_tb.sv rtl/gl_cal.sv > "$out/reset_compile.log" 2>&1; then
  cat "$out/reset_compile.log" >&2
  echo "run_reset: compile failed" >&2
  exit 1
fi

if ! vvp -n "$out/reset_tb.vvp" > "$out/reset_run.log" 2>&1; then
  cat "$out/reset_run.log" >&2
  echo "run_reset: simulation failed" >&2
  exit 1
fi

if grep -q '^reset_fail' "$out/reset_run.log"; then
  grep '^reset_fail' "$out/reset_run.log" >&2
  echo "run_reset: wrong reset values" >&2
  exit 1
fi

n=$(grep -c '^reset_unknowns = [0-9][0-9]*$' "$out/reset_run.log")
if [ "$n" != 1 ]; then
  cat "$out/reset_run.log" >&2
  echo "run_reset: no result line" >&2
  exit 1
fi
grep '^reset_unknowns = [0-9][0-9]*$' "$out/reset_run.log"

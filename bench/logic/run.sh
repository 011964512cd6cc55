#!/bin/sh
#-------------------------------------------------------------------------------
# run.sh   gl_cal's reset test and self-checking bench in Icarus
#-------------------------------------------------------------------------------
# A failed check is printed as a figure (failures = N) with exit 0. A compile or run that fails,
# or a result line missing or repeated, exits 1.
set -u
cd "$(dirname "$0")/../.." || exit 1
out=build/logic
mkdir -p "$out" || { echo "run: cannot make $out" >&2; exit 1; }
status=0

# reset test
if ! reset=$(sh bench/logic/run_reset.sh); then
  echo "run: reset test failed" >&2
  status=1
fi

# bench around the receiver model
rm -f "$out/gl_cal_tb.vvp" "$out/gl_cal_run.log"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/gl_cal_tb.vvp" bench/logic/gl_cal_tb.sv \
     model/gl_rx_model.sv rtl/gl_cal.sv > "$out/gl_cal_compile.log" 2>&1; then
  cat "$out/gl_cal_compile.log" >&2
  echo "run: bench compile failed" >&2
  exit 1
fi

if ! vvp -n "$out/gl_cal_tb.vvp" > "$out/gl_cal_run.log" 2>&1; then
  cat "$out/gl_cal_run.log" >&2
  echo "run: bench simulation failed" >&2
  exit 1
fi

# result lines, each exactly once
for name in failures ss_cold_misses; do
  n=$(grep -c "^$name = [0-9][0-9]*\$" "$out/gl_cal_run.log")
  if [ "$n" != 1 ]; then
    tail -n 20 "$out/gl_cal_run.log" >&2
    echo "run: $n lines '$name = N' in the bench's log" >&2
    exit 1
  fi
done
grep '^fail:' "$out/gl_cal_run.log" | head -n 10 >&2

n=$(printf '%s\n' "$reset" | grep -c '^reset_unknowns = [0-9][0-9]*$')
if [ "$n" != 1 ]; then
  echo "run: no result line from the reset test" >&2
  exit 1
fi

grep '^failures = [0-9][0-9]*$' "$out/gl_cal_run.log"
printf '%s\n' "$reset" | grep '^reset_unknowns = [0-9][0-9]*$'
grep '^ss_cold_misses = [0-9][0-9]*$' "$out/gl_cal_run.log"
exit $status

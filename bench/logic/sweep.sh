#!/bin/sh
#-------------------------------------------------------------------------------
# sweep.sh   Calibration over a fine offset sweep, on the model
#-------------------------------------------------------------------------------
set -eu
cd "$(dirname "$0")/../.."
out=build/logic
mkdir -p "$out"

# fixed receiver figures from trimrange on the extracted receiver; the model bench measures its own
# at each corner
for corner in tt ss_cold; do
  if [ "$corner" = tt ]; then
    flags="-Psweep_tb.LSB=1.96 -Psweep_tb.H=0.75"
  else
    flags="-Psweep_tb.LSB=1.11 -Psweep_tb.H=2.0 -Psweep_tb.V_FROM=-40.0 -Psweep_tb.POINTS=321"
  fi
  rm -f "$out/sweep_$corner.vvp" "$out/sweep_$corner.log"
  iverilog -g2012 -Wno-timescale $flags -o "$out/sweep_$corner.vvp" \
    bench/logic/sweep_tb.sv model/gl_rx_model.sv rtl/gl_cal.sv
  vvp -n "$out/sweep_$corner.vvp" > "$out/sweep_$corner.log"
  grep -q '^worst_error_lsb = ' "$out/sweep_$corner.log" || { echo "sweep: no result at $corner" >&2; exit 1; }
  echo "== $corner"
  grep -E '^(worst_error_lsb|worst_at_mv|misses|sat_wrong) = ' "$out/sweep_$corner.log"
done

#!/bin/sh
#-------------------------------------------------------------------------------
# skew.sh   Link errors and latency against clock skew
#-------------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
skews=${1:-"-450,-400,-200,0,50,100,150"}
corners=${2:-"tt ss_cold"}
out=build/skew
mkdir -p "$out"

#----- runs --------------------------------------------------------------------
# A skew outside the window misses the link's rows and signoff sim exits 1, so its status is not
# the verdict here: a run fails when its line of figures lacks errors or latency_ps.
for corner in $corners; do
  signoff sim signoff/gomlink.toml link --corner "$corner" --at "skew_ps=$skews" -j 2 \
    --out "$out/$corner" > "$out/$corner.log" 2>&1
done

#----- table -------------------------------------------------------------------
failed=0
printf '%-8s %8s %7s %11s\n' corner skew_ps errors latency_ps
for corner in $corners; do
  for skew in $(echo "$skews" | tr ',' ' '); do
    at=$(printf '%.1f' "$skew")
    line=$(grep -e "^link $corner skew_ps=$at: " "$out/$corner.log" | tail -n 1)
    errors=$(echo "$line" | sed -n 's/.* errors=\([0-9][0-9]*\)\(,.*\)*$/\1/p')
    latency=$(echo "$line" | sed -n 's/.* latency_ps=\([0-9][0-9.]*\)\(,.*\)*$/\1/p')
    if [ -z "$errors" ] || [ -z "$latency" ]; then
      echo "skew: no figures at $corner, skew $skew ps (see $out/$corner.log)" >&2
      failed=1
      continue
    fi
    printf '%-8s %8s %7s %11s\n' "$corner" "$skew" "$errors" "$latency"
  done
done
exit "$failed"

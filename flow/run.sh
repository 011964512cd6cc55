#!/bin/sh
#------------------------------------------------------------------------------
# run.sh   gl_cal through the stock OpenROAD flow on ihp-sg13g2
#------------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/gl_cal/base
reports=$work/reports/ihp-sg13g2/gl_cal/base
logs=$work/logs/ihp-sg13g2/gl_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at FLOW_HOME"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# Fresh run on one core
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
cd "$work" || fail "cannot enter $work"
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed (build/flow/flow.log)"
fi

# Figures
python3 - "$results" "$reports" "$logs" <<'PYTHON' || exit 1
import json, re, sys

results, reports, logs = sys.argv[1:4]

def fail(message):
    sys.exit("flow: " + message)

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        fail("missing " + path)

def metric(path, key):
    try:
        value = json.loads(read(path))[key]
    except (ValueError, KeyError):
        fail("no %s in %s" % (key, path))
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail("%s in %s is not a number" % (key, path))
    return value

# Both corners read and the derates kept
final_log = read(logs + "/6_report.log")
for corner in ("slow", "fast"):
    if not re.search(r"read_liberty -corner %s \S+stdcell_%s_" % (corner, corner), final_log):
        fail("the final report did not read the %s corner" % corner)
final_sdc = read(results + "/6_final.sdc")
for side, factor in (("early", 0.95), ("late", 1.05)):
    found = re.findall(r"^set_timing_derate -%s ([0-9.]+)\s*$" % side, final_sdc, re.M)
    if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
        fail("6_final.sdc lacks the %s derate of %g" % (side, factor))

# Detailed routing violations, as counted by the router and in its report
violations = metric(logs + "/5_2_route.json", "detailedroute__route__drc_errors")
listed = len(re.findall(r"^\s*violation type:", read(reports + "/5_route_drc.rpt"), re.M))
if violations != listed:
    fail("5_route_drc.rpt lists %d violations, the router counted %d" % (listed, violations))

# Worst slack over both corners, extracted parasitics
setup = metric(logs + "/6_report.json", "finish__timing__setup__ws")
hold = metric(logs + "/6_report.json", "finish__timing__hold__ws")
if not re.search(r"^worst slack max -?[0-9.]+$", read(reports + "/6_finish.rpt"), re.M):
    fail("6_finish.rpt has no worst setup slack")

print("route_violations = %d" % violations)
print("setup_slack_ns = %.4f" % setup)
print("hold_slack_ns = %.4f" % hold)
PYTHON

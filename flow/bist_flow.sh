#!/bin/bash
# ============================================================================
# bist_flow.sh    BIST through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export KRESRAM_ROOT=$root
export NUM_CORES=2

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR=/tmp

# ----------------------------------------------------------------------------
# Synthesis to the finished layout
# ----------------------------------------------------------------------------

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow stopped, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

# ----------------------------------------------------------------------------
# Figures from the flow's metrics
# ----------------------------------------------------------------------------

# The final report loads both corners in one session, so each worst slack is
# already the worse of the slow and fast corners.
"$root/build/venv/bin/python" - "$work/logs/sky130hd/bist/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])


def metrics(name):
    path = logs / name
    if not path.is_file():
        sys.exit("no metrics file %s" % path)
    return json.loads(path.read_text())


def figure(values, key):
    value = values.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e6:
        sys.exit("no usable %s in the flow's metrics (%r)" % (key, value))
    return value


report = (logs / "6_report.log").read_text()
for corner in ("slow", "fast"):
    if "read_liberty -corner %s " % corner not in report:
        sys.exit("the final report did not load the %s corner" % corner)

route = metrics("5_2_route.json")
final = metrics("6_report.json")
drc = figure(route, "detailedroute__route__drc_errors")
antenna = figure(route, "detailedroute__antenna__violating__nets")
print("%d routing DRC errors, %d nets over the antenna rule" % (drc, antenna))
print("route_violations = %d" % (drc + antenna))
print("setup_slack_ns = %.3f" % figure(final, "finish__timing__setup__ws"))
print("hold_slack_ns = %.3f" % figure(final, "finish__timing__hold__ws"))
PYTHON

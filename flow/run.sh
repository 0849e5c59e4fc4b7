#!/usr/bin/env bash
# umbrx_seq place and route

set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."
export UMBRX_ROOT=$PWD
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools and the kit
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Start from an empty work folder
run_dir=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work_home=$run_dir/orfs
log=$run_dir/flow.log
rm -rf "$work_home"
mkdir -p "$work_home"
: > "$log"

# Write the corner report hook
# The flow's metrics hold only the worst slack over both corners, so the final
# report session also writes each corner's own worst setup and hold slack.
corner_hook=$run_dir/corner_slack.tcl
cat > "$corner_hook" << 'EOF'
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
EOF

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$UMBRX_ROOT/flow/config.mk"
  WORK_HOME="$work_home" POST_FINAL_REPORT_TCL="$corner_hook")

# Run each stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! "${orfs[@]}" "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "$stage failed (log in $log)"
  fi
done

# Read the figures
echo "flow: reading reports"
python3 - "$work_home" << 'EOF'
import json
import math
import re
import sys
from pathlib import Path

stage_dir = "sky130hd/umbrx_seq/base"
work_home = Path(sys.argv[1])
logs = work_home / "logs" / stage_dir
reports = work_home / "reports" / stage_dir


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
    except (json.JSONDecodeError, KeyError):
        fail(f"{path} has no {key}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path} gives {key} as {value!r}")
    return value


# Parse each corner's slack
slack = {}
for line in read(reports / "6_corner_slack.rpt").splitlines():
    match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
    if not match:
        fail(f"6_corner_slack.rpt has an unreadable line: {line!r}")
    slack[match[1], match[2]] = float(match[3])
for key in [("slow", "setup"), ("fast", "hold"), ("slow", "hold"), ("fast", "setup")]:
    if key not in slack:
        fail(f"6_corner_slack.rpt has no {key[1]} slack for the {key[0]} corner")
    if abs(slack[key]) > 1e6:
        fail(f"the {key[0]} corner has no constrained {key[1]} path")

# Compare with the flow's own worst slack
# A mismatch means the hook ran on another state than the final report.
final = logs / "6_report.json"
for check in ["setup", "hold"]:
    worst = metric(final, f"finish__timing__{check}__ws")
    corners = min(value for (corner, kind), value in slack.items() if kind == check)
    if abs(worst - corners) > 0.001:
        fail(f"{check} slack over the corners is {corners:.4f} ns, but the final report has {worst:.4f} ns")

# Count the routing violations
violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
listed = len(re.findall(r"^\s*violation type", read(reports / "5_route_drc.rpt"), re.MULTILINE))
if violations != listed:
    fail(f"detailed routing reports {violations} violations, but 5_route_drc.rpt lists {listed}")

print(f"setup_slack_ns = {slack['slow', 'setup']:.3f}")
print(f"hold_slack_ns = {slack['fast', 'hold']:.3f}")
print(f"route_violations = {int(violations)}")
EOF

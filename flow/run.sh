#!/bin/bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-${SIGNOFF_DIR:-$root/build/seq_flow}}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# The flow writes only under WORK_HOME, so its own tree stays as installed
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      SAMREF_ROOT="$root" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }

# SLACK AT EACH CORNER
# A design timed without its constraints still prints every slack, as about
# 1e39 ns, so python3 -m samref.slack holds the log to the stated clock
"${flow[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || { cat "$work/slack.log" >&2; exit 1; }
(cd "$root" && python3 -m samref.slack "$work/slack.log" --sdc "$root/flow/samref_seq.sdc")

# ROUTE VIOLATIONS
# The router prints its count after every iteration; the last one stands
log="$work/logs/sky130hd/samref_seq/base/5_2_route.log"
[ -f "$work/reports/sky130hd/samref_seq/base/5_route_drc.rpt" ] || { echo "no route DRC report" >&2; exit 1; }
count="$(grep -oE "Number of violations = [0-9]+" "$log" | tail -1 | grep -oE "[0-9]+$")" || { echo "no violation count in $log" >&2; exit 1; }
echo "route_violations = $count"

#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
case "$work/" in
  "$(realpath -m "$FLOW_HOME")"/*) echo "the work folder $work is inside FLOW_HOME" >&2; exit 1 ;;
esac
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/shaper/base
reports=$work/reports/sky130hd/shaper/base
logs=$work/logs/sky130hd/shaper/base

step() {
  local name=$1
  shift
  if ! (cd "$work" && "${flow[@]}" "$@") >"$work/$name.log" 2>&1; then
    tail -n 30 "$work/$name.log" >&2
    echo "$name failed, see $work/$name.log" >&2
    exit 1
  fi
}

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "FIGURE" && $2 == name { print $3 }' "$work/timing.log")
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
    echo "no $1 in $work/timing.log" >&2
    exit 1
  fi
  printf '%s = %.3f\n' "$1" "$value"
}

# fresh work folders
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

# stock flow
# make runs in the work folder, because the tools leave scratch files in the current folder
step flow finish
step timing run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing

# slack
figure setup_slack_ns
figure hold_slack_ns

# detailed-route violations
# the report is empty when routing is clean, so its count is checked against the router's last total
if [[ ! -f $reports/5_route_drc.rpt ]]; then
  echo "no detailed-route report $reports/5_route_drc.rpt" >&2
  exit 1
fi
violations=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
total=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [[ -z $total || $total != "$violations" ]]; then
  echo "the route report holds ${violations} violations and the router counted ${total:-none}" >&2
  exit 1
fi
echo "route_violations = $violations"

# level window at the clk pin
figure level_setup_ns
figure level_hold_ns

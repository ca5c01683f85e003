#!/usr/bin/env bash
# Flow bench
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$root/build/flow
results=$work/results/sky130hd/leyphase/base
logs=$work/logs/sky130hd/leyphase/base

say() { printf 'flow: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }

# Read one number, or stop
number() {
    local name=$1 value=$2
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no number for $name (read '$value')"
    printf '%s' "$value"
}

# Read a figure printed as 'name = number' by a step
printed() {
    local name=$1 file=$2 lines
    [ -s "$file" ] || fail "$file is missing"
    lines=$(grep -c "^$name = " "$file" || true)
    [ "$lines" = 1 ] || fail "$file holds $lines lines of $name"
    number "$name" "$(sed -n "s/^$name = //p" "$file")"
}

# Read a metric of the flow
metric() {
    local key=$1 file=$2
    [ -s "$file" ] || fail "$file is missing"
    number "$key" "$(jq -r --arg key "$key" '.[$key] // "missing"' "$file")"
}

command -v jq >/dev/null || fail "jq is not installed"

# Run the flow from an empty folder, counting its CPU
say "flow/run.sh"
exec 3>&2
TIMEFORMAT='%R %U %S'
times=$( { time "$root/flow/run.sh" >&3 2>&3; } 2>&1 ) || fail "flow/run.sh failed"
read -r wall user system <<< "$times"
cpu=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.2f", u + s }')
say "wall $wall s, CPU $cpu s"

# Violations after detailed routing
route=$(metric detailedroute__route__drc_errors "$logs/5_2_route.json")

# Worst slack of both corners
setup_slow=$(printed setup_slack_slow_ns "$work/timing.log")
setup_fast=$(printed setup_slack_fast_ns "$work/timing.log")
hold_slow=$(printed hold_slack_slow_ns "$work/timing.log")
hold_fast=$(printed hold_slack_fast_ns "$work/timing.log")
say "setup slack $setup_slow ns slow, $setup_fast ns fast; hold slack $hold_slow ns slow, $hold_fast ns fast"
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

# Power at the typical corner
power=$(printed power_mw "$work/power.log")

# Cells and area
cells=$(printed logic_cells "$work/timing.log")
area=$(printed logic_area_um2 "$work/timing.log")

# Keep the reports beside the run
cp "$work/timing.log" "$work/power.log" "$dir/"

# Report
echo "route_violations = $route"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "power_mw = $power"
echo "logic_cells = $cells"
echo "logic_area_um2 = $area"
echo "cpu_s = $cpu"

#!/usr/bin/env bash
# Leyphase logic through ORFS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
cores=${FLOW_CORES:-2}

say() { printf 'flow: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }

# Check the tools
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under $PDK_ROOT"

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow
say "ORFS on sky130hd, $cores cores (log in $work/flow.log)"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed (see $work/flow.log)"; }

export LEYPHASE_RESULTS=$work/results/sky130hd/leyphase/base
export LEYPHASE_SDC=$root/flow/constraint.sdc
for file in 6_final.odb 6_final.spef; do
    [ -s "$LEYPHASE_RESULTS/$file" ] || fail "the flow wrote no $file"
done

# Time both corners on the routed layout
say "final timing at the slow and fast corners"
openroad -no_init -exit -threads "$cores" "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 \
    || { tail -n 20 "$work/timing.log" >&2; fail "the timing step failed (see $work/timing.log)"; }

# Estimate power at the typical corner
say "power at the typical corner"
openroad -no_init -exit -threads "$cores" "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
    || { tail -n 20 "$work/power.log" >&2; fail "the power step failed (see $work/power.log)"; }

say "done"

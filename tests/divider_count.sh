#!/usr/bin/env bash
# Divider bench count check
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
bench=$root/benches/divider.sp
pulses=$root/tests/cases/divider_pulses.sp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

say() { printf 'divider_count: %s\n' "$*"; }
figure() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }

# Take the measurement and the judgement from the bench itself
control=$(sed -n '/^\.control/,/^\.endc/p' "$bench")
judge=$(sed -n '/^\* judge the worse count/,/^\* report latency/p' "$bench" | sed '$d')
[ -n "$control" ] && [ -n "$judge" ] || { say "no .control block or judgement found in $bench"; exit 1; }
[ -f "$pulses" ] || { say "missing $pulses"; exit 1; }

# Run the pulse deck with its parameters overridden
run_pulses() {
    local name=$1 overrides=$2
    { cat "$pulses"; printf '%s\n' "$overrides"; echo "$control"; echo ".end"; } > "$work/$name.sp"
    ngspice -b "$work/$name.sp" > "$work/$name.log" 2>&1 || true
}

# Check one printed figure against its known value
expect() {
    local name=$1 key=$2 want=$3 got
    got=$(figure "$key" "$work/$name.log")
    if [ "$got" = "$want" ]; then
        say "$name: $key = $got"
    else
        say "FAIL $name: $key = '${got}', expected $want"
        failures=$((failures + 1))
    fi
}

# Count exact, one short and one long division
say "running the pulse cases"
run_pulses exact ".param fbper=16"
expect exact divide_error 0
expect exact step_count_difference 0
expect exact fb_latency_cycles 16
expect exact fb_delay_ps 150
run_pulses short ".param fbper=15"
expect short divide_error 1
run_pulses long ".param fbper=17"
expect long divide_error -1
run_pulses twice ".param fbper=8"
expect twice divide_error 9

# Fail without an fb edge
run_pulses flat ".param fbamp=0"
if ! grep -q -i '^error' "$work/flat.log" || [ "$(figure divide_error "$work/flat.log")" = 0 ]; then
    say "FAIL flat: no error without an fb edge"
    failures=$((failures + 1))
else
    say "flat: ngspice reports an error, as it must"
fi

# Pick the worse of two counts in both orders
judge_case() {
    local coarse=$1 fine=$2 error=$3 difference=$4 name="judge_${1}_${2}"
    printf '* judge %s %s\nV1 a 0 1\nR1 a 0 1k\n.control\nset edges_40 = "%s"\nset edges_80 = "%s"\n%s\n.endc\n.end\n' \
        "$coarse" "$fine" "$coarse" "$fine" "$judge" > "$work/$name.sp"
    ngspice -b "$work/$name.sp" > "$work/$name.log" 2>&1 || true
    expect "$name" divide_error "$error"
    expect "$name" step_count_difference "$difference"
}
judge_case 11 10 1 1
judge_case 10 11 1 -1
judge_case 9 10 -1 -1
judge_case 10 8 -2 2

if [ "$failures" -ne 0 ]; then
    say "$failures failed"
    exit 1
fi
say "all passed"

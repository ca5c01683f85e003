#!/usr/bin/env bash
# Logic bench
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bin=$root/build/bin
params=$root/tests/cases/logic/model_tt.txt

say() { printf 'logic: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }

[ -x "$bin/logic_bench" ] || fail "$bin/logic_bench is missing (make tools)"
[ -s "$params" ] || fail "$params is missing"
command -v iverilog >/dev/null || fail "iverilog is not installed"
TIMEFORMAT='%U %S'

# Reset test in Icarus
say "reset test in Icarus"
cpu=$( { time iverilog -g2012 -o "$dir/reset_test.vvp" "$root"/rtl/*.sv "$root/tests/logic/reset_test.sv" \
    > "$dir/reset_test.log" 2>&1; } 2>&1 ) || fail "iverilog failed (see $dir/reset_test.log)"
reset_cpu=$(awk -v t="$cpu" 'BEGIN { split(t, p, " "); print p[1] + p[2] }')
cpu=$( { time vvp -n "$dir/reset_test.vvp" >> "$dir/reset_test.log" 2>&1; } 2>&1 ) \
    || fail "the reset test failed (see $dir/reset_test.log)"
reset_cpu=$(awk -v a="$reset_cpu" -v t="$cpu" 'BEGIN { split(t, p, " "); print a + p[1] + p[2] }')
unknown=$(sed -n 's/^reset_unknown_outputs = //p' "$dir/reset_test.log")
[ -n "$unknown" ] || fail "the reset test printed no count (see $dir/reset_test.log)"
grep '^reset_test:' "$dir/reset_test.log" >&2 || true

# Verilated logic closed around the loop model, on parameters measured at the typical corner
say "closed-loop cases on $(basename "$params")"
cpu=$( { time "$bin/logic_bench" "$params" > "$dir/logic_bench.log" 2>&1; } 2>&1 ) \
    || fail "the logic bench failed (see $dir/logic_bench.log)"
bench_cpu=$(awk -v t="$cpu" 'BEGIN { split(t, p, " "); print p[1] + p[2] }')
grep -v ' = ' "$dir/logic_bench.log" >&2 || true
for figure in failures cases calibration_fault_flagged; do
    grep -q "^$figure = " "$dir/logic_bench.log" || fail "the logic bench printed no $figure"
done

# Report
grep ' = ' "$dir/logic_bench.log"
echo "reset_unknown_outputs = $unknown"
echo "cpu_s = $(awk -v a="$reset_cpu" -v b="$bench_cpu" 'BEGIN { printf "%.2f", a + b }')"

#!/usr/bin/env bash
# Datasheet plots from a sign-off run
set -euo pipefail

build=${1:-build/signoff}
runs=$build/leyphase/spec
out=doc/plots
scratch=build/plots
python=${PYTHON_EXE:-/opt/eda/bin/python}
plot() { "$python" benches/plot.py "$@"; }

say() { echo "plots: $*" >&2; }
fail() { say "$*"; exit 1; }

# Fail on any input the run did not leave
require() {
    local file
    for file in "$@"; do
        [ -s "$file" ] || fail "$file is missing"
    done
}

# Take the last value of a figure from a run log
figure() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

"$python" -c 'import numpy, klayout.db' 2>/dev/null || fail "$python lacks numpy or the klayout module"
[ -d "$runs" ] || fail "no sign-off run in $build"
mkdir -p "$out" "$scratch"

# Plot the tuning curves of every band at three corners
tuning() {
    require "$runs"/vco/{tt,slow,fast}/vco_table.txt
    say "tuning curves"
    plot tuning "$runs" "$out/tuning.png"
}

# Plot the phase error of the loop bench's settling runs
settling() {
    local corner n folder
    for corner in tt slow fast; do
        for n in 16 31; do
            folder=$runs/loop/${corner}_n_$n
            [ -s "$folder/whole_lock.txt" ] || [ -s "$folder/settle_lock.txt" ] \
                || fail "$folder holds neither whole_lock.txt nor settle_lock.txt"
        done
    done
    say "closed loop settling"
    plot lock "$runs" "$out/lock.png"
}

# Trace one cold start in the model at the worst N of each corner
cold_start() {
    local corner folder n traces=()
    [ -x build/bin/model ] || fail "build/bin/model is missing (make tools)"
    for corner in tt slow fast; do
        folder=$runs/model/$corner
        require "$folder/params.txt" "$folder/command.log"
        n=$(figure lock_time_n "$folder/command.log") || exit 1
        n=${n%.*}
        say "model cold start at $corner, N = $n"
        build/bin/model trace "$folder/params.txt" "$n" > "$scratch/trace_$corner.txt" || fail "no trace at $corner"
        traces+=("$corner:$n:$scratch/trace_$corner.txt")
    done
    plot model-lock "$out/model_lock.png" "${traces[@]}"
}

# Plot the phase noise by source with its jitter
phase_noise() {
    require "$runs/model/tt/jitter/phase_noise.txt" "$runs/model/tt/command.log"
    say "phase noise"
    plot noise "$runs/model/tt/jitter/phase_noise.txt" "$runs/model/tt/command.log" "$out/phase_noise.png"
}

# List the spacing of each mismatch sample as drawn and with the wiring doubled
list_spacing() {
    local bench=$1 log=$2 folder
    for folder in "$runs/$bench"/slow_fvco_992000000.0_sample_*; do
        [ -d "$folder" ] || continue
        echo "${folder##*_} $(figure spacing_error_ps "$folder/$log")"
    done | sort -n | cut -d ' ' -f 2
}

spacing() {
    list_spacing phases post.log > "$scratch/spacing_drawn.txt" || fail "unreadable phases runs"
    list_spacing wireload command.log > "$scratch/spacing_doubled.txt" || fail "unreadable wireload runs"
    [ -s "$scratch/spacing_drawn.txt" ] || fail "no phases sample at slow, 992 MHz in $runs"
    [ "$(wc -l < "$scratch/spacing_drawn.txt")" = "$(wc -l < "$scratch/spacing_doubled.txt")" ] \
        || fail "the phases and wireload benches ran different samples at slow, 992 MHz"
    say "spacing of $(wc -l < "$scratch/spacing_drawn.txt") samples, drawn and doubled"
    plot spacing "$out/spacing_wireload.png" "$scratch/spacing_drawn.txt" "$scratch/spacing_doubled.txt"
}

# Plot the power by block from the datasheet's table
power() {
    "$python" doc/datasheet.py --build "$build" --power-table "$scratch/power.tsv" || fail "no power table"
    say "power by block"
    plot power "$out/power.png" "$scratch/power.tsv"
}

# Draw every plot, and fail at the end if one could not be drawn
# Each part runs in a subshell, where a failed command does not stop it, so every step checks its own status.
status=0
for part in tuning settling cold_start phase_noise spacing power; do
    ( "$part" ) || { say "$part: no plot"; status=1; }
done
[ "$status" = 0 ] && say "wrote every plot in $out" || say "some plots were not drawn"
exit "$status"

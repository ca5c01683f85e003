#!/usr/bin/env bash
# Phase error plot of the whole transistor loop
set -euo pipefail

out=doc/plots/lock.png
[ "$#" -ge 1 ] || { echo "lock_plot: give the run folders of the whole transistor loop" >&2; exit 2; }
command -v gnuplot >/dev/null || { echo "lock_plot: gnuplot is not installed" >&2; exit 1; }
mkdir -p "$(dirname "$out")"

# Collect one curve a run, labelled by its N
curves=""
for run in "$@"; do
    list=$run/whole_lock.txt
    [ -s "$list" ] || { echo "lock_plot: $list is missing" >&2; exit 1; }
    grep -q '^# [0-9]' "$list" || { echo "lock_plot: $list lists no cycle" >&2; exit 1; }
    echo "lock_plot: $run: $(grep -E '^(locked|lock_time_us) = ' "$list" | tr '\n' ' ')" >&2
    n=$(basename "$run" | sed -n 's/.*_n_\([0-9]*\).*/\1/p')
    [ -n "$n" ] || { echo "lock_plot: no N in the folder name $run" >&2; exit 1; }
    curves+="${curves:+, }\"< grep '^# [0-9]' $list | cut -c3- | awk 'NR == 1 { t0 = \$1 } { print (\$1 - t0) * 1e6, \$2 }'\" using 1:2 with linespoints pointsize 0.5 title \"N = $n\""
done

# Plot against time after the first reference edge with the pump enabled
echo "lock_plot: writing $out" >&2
gnuplot <<GNUPLOT
set terminal pngcairo size 900,450 font ",10"
set output "$out"
set title "Phase error at the pfd, whole loop on transistors with the extracted phasegen, tt"
set xlabel "time after the pump is enabled (us)"
set ylabel "fb - ref (ps)"
set grid
plot $curves, 87 with lines dashtype 2 linecolor "gray40" title "one degree", -87 with lines dashtype 2 linecolor "gray40" notitle
GNUPLOT

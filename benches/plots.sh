#!/usr/bin/env bash
# Datasheet plots from the last sign-off run
set -euo pipefail

runs=${1:-build/signoff/leyphase/spec}
out=doc/plots
command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }
mkdir -p "$out"

# Fail on any input the last run did not leave
require() {
    local file
    for file in "$@"; do
        [ -s "$file" ] || { echo "plots: $file is missing" >&2; exit 1; }
    done
}

# Plot the tuning curves of every band at three corners
require "$runs"/vco/{tt,slow,fast}/vco_table.txt
echo "plots: tuning curves" >&2
gnuplot <<GNUPLOT
set terminal pngcairo size 900,500 font ",10"
set output "$out/tuning.png"
set multiplot layout 1,3 title "VCO tuning, schematic, vco bench of the sign-off run"
set xlabel "vctrl (V)"
set ylabel "f (MHz)"
set yrange [200:1800]
set key off
do for [corner in "tt slow fast"] {
    set title corner
    plot for [band=0:7] "$runs/vco/".corner."/vco_table.txt" using (\$1 == band ? \$2 : NaN):3 with linespoints pointsize 0.4
}
unset multiplot
GNUPLOT

# Plot the phase error of the settling run and of the transistor run at N = 31, tt
loop=$runs/loop/tt_n_31
require "$loop/settle_lock.txt" "$loop/check.txt"
echo "plots: lock transient" >&2
gnuplot <<GNUPLOT
set terminal pngcairo size 900,450 font ",10"
set output "$out/lock.png"
set title "Phase error at the pfd, N = 31, tt: settling run (behavioural VCO and dividers) and ten cycles on transistors"
set xlabel "time after the first reference edge shown (us)"
set ylabel "fb - ref (ps)"
set grid
# The listed cycles are comment lines, so strip the mark before gnuplot reads them
cycles(file) = sprintf("< grep '^# [0-9]' %s | cut -c3-", file)
first_settle = system("grep -m1 '^# [0-9]' $loop/settle_lock.txt | cut -d' ' -f2") + 0
first_check = system("grep -m1 '^# [0-9]' $loop/check.txt | cut -d' ' -f2") + 0
plot cycles("$loop/settle_lock.txt") using ((\$1 - first_settle) * 1e6):2 with linespoints pointsize 0.5 title "settling run", \
     cycles("$loop/check.txt") using ((\$1 - first_check) * 1e6):2 with linespoints pointsize 0.8 title "transistors", \
     87 with lines dashtype 2 title "one degree", -87 with lines dashtype 2 notitle
GNUPLOT
echo "plots: wrote $out/tuning.png and $out/lock.png" >&2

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
set yrange [200:2300]
set xtics 0.2
set key off
do for [corner in "tt slow fast"] {
    set title corner
    plot for [band=0:7] "$runs/vco/".corner."/vco_table.txt" using (\$1 == band ? \$2 : NaN):3 with linespoints pointsize 0.4
}
unset multiplot
GNUPLOT

echo "plots: wrote $out/tuning.png; make loop-transistor makes $out/lock.png" >&2

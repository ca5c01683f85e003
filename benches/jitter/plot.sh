#!/usr/bin/env bash
# Phase-noise plot of the jitter estimate
set -euo pipefail

table=${1:?usage: benches/jitter/plot.sh PHASE_NOISE_TABLE [TITLE]}
title=${2:-"Phase noise at a phase output, 992 MHz, N = 31, tt (estimate, schematic)"}
out=doc/plots/phase_noise.png
command -v gnuplot >/dev/null || { echo "plot: gnuplot is not installed" >&2; exit 1; }
[ -s "$table" ] || { echo "plot: $table is missing" >&2; exit 1; }
head -2 "$table" | grep -q '^f_hz ring v2i filter pump reference total free_running_vco' \
    || { echo "plot: $table lacks the source columns" >&2; exit 1; }
mkdir -p doc/plots

# Plot each source, the total and the free-running VCO
echo "plot: phase noise from $table" >&2
gnuplot <<GNUPLOT
set terminal pngcairo size 800,450 font ",10"
set output "$out"
set title "$title"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%L}"
set xrange [1e3:1e8]
set yrange [-170:-70]
set grid
set key outside right
set arrow from 1e4, graph 0 to 1e4, graph 1 nohead dashtype 3
set arrow from 16e6, graph 0 to 16e6, graph 1 nohead dashtype 3
plot for [column=2:6] "$table" using 1:column with lines linewidth 1.5 title columnhead(column), \
     "$table" using 1:7 with lines linewidth 2.5 linecolor "black" title "total", \
     "$table" using 1:8 with lines dashtype 2 linecolor "gray40" title "free-running VCO"
GNUPLOT
echo "plot: wrote $out" >&2

#!/bin/sh
# Phase-noise estimate by block from a noise bench run folder: usage phase_noise.sh RUN_FOLDER PNG [TITLE]
set -eu
run=$1
png=$2
title=${3:-"maadll clk_fine phase noise by block, estimate, slow corner (schematic)"}
data=$run/phase_noise.dat
[ -s "$data" ] || { echo "phase_noise: no $data" >&2; exit 1; }

# column names from the second header line, after "# frequency_hz"
names=$(sed -n 2p "$data" | cut -d' ' -f3-)
[ -n "$names" ] || { echo "phase_noise: no column names in $data" >&2; exit 1; }
code=$(sed -n 1p "$data" | sed 's/.*worst code \([0-9]*\).*/\1/')
plots=""
column=2
for name in $names; do
    width=1.5
    [ "$name" = total ] && width=3
    plots="$plots${plots:+, }\"$data\" using 1:$column with lines lw $width title \"$(echo "$name" | tr _ ' ')\" noenhanced"
    column=$((column + 1))
done

gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$png"
set title "$title, code $code" noenhanced
set xrange [1e4:3.2e8]
set logscale x
set format x "10^{%L}"
set grid
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set key outside right
plot $plots
PLOT

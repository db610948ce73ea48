#!/bin/sh
# Lock-transient plot from a loop bench run folder: usage lock_transient.sh RUN_FOLDER PNG [TITLE]
set -eu
run=$1
png=$2
title=${3:-"maadll loop at 640 MHz, typical corner (schematic)"}
errors=$run/loop_errors.dat
model=$run/model_errors.dat
[ -s "$errors" ] || { echo "lock_transient: no $errors" >&2; exit 1; }

# the model's run, where the bench made one
model_plot=""
if [ -s "$model" ]; then
    model_plot=", \"$model\" using 1:2 with lines lw 1.5 lc rgb \"dark-orange\" title \"model\""
fi

gnuplot <<PLOT
set terminal pngcairo size 720,520 font ",10"
set output "$png"
set multiplot layout 2,1 title "$title"
set grid
set xlabel "reference cycle after enable"
set ylabel "tap 8 - tap 0 - T (ps)"
stats "$errors" using 3 nooutput
if (STATS_min < -150 || STATS_max > 150) { set autoscale y } else { set yrange [-150:150] }
plot "$errors" using 1:3 with linespoints pt 7 ps 0.4 title "transistors"$model_plot, \
     40 with lines dt 2 lc rgb "gray" notitle, -40 with lines dt 2 lc rgb "gray" notitle
set ylabel "vctrl (V)"
set autoscale y
set key bottom right
plot "$errors" using 1:4 with lines title "vctrl, transistors"
unset multiplot
PLOT

#!/bin/sh
# Lock-transient plot from a loop bench run folder: per-cycle error and vctrl
set -eu
run=$1
png=$2
[ -s "$run/loop_errors.dat" ] || { echo "lock_transient: no $run/loop_errors.dat" >&2; exit 1; }
[ -s "$run/loop.dat" ] || { echo "lock_transient: no $run/loop.dat" >&2; exit 1; }
column=$(head -1 "$run/loop.dat" | tr -s ' ' '\n' | grep -v '^$' | grep -n '^v(xcore.vctrl)$' | cut -d: -f1)
[ -n "$column" ] || { echo "lock_transient: no vctrl column" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 720,520 font ",10"
set output "$png"
set multiplot layout 2,1 title "maadll loop at 640 MHz, typical corner (schematic)"
set grid
set xlabel "reference cycle after enable"
set ylabel "tap 8 - tap 0 - T (ps)"
set yrange [-150:150]
plot "$run/loop_errors.dat" using 1:3 with linespoints pt 7 ps 0.4 title "per-cycle error", \
     40 with lines dt 2 lc rgb "gray" notitle, -40 with lines dt 2 lc rgb "gray" notitle
set xlabel "time (ns)"
set ylabel "vctrl (V)"
set autoscale y
plot "$run/loop.dat" every 20 using (\$1*1e9):$column with lines title "vctrl"
unset multiplot
PLOT

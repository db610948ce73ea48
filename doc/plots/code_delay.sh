#!/bin/sh
# Code-to-delay plot of both modes from the line and interpolator bench: usage doc/plots/code_delay.sh PNG RUN_FOLDER...
# Generator of doc/plots/code_delay.png. Each folder holds the command.log of one corner's run of bench fine (640 MHz)
# or fine_half (320 MHz); its name (tt, ss, ff) labels the curves, and the folders of one name are read together.
set -eu
png=$1
shift
[ $# -gt 0 ] || { echo "code_delay: no run folders" >&2; exit 1; }
data=$(mktemp -d)
trap 'rm -rf "$data"' EXIT

plot640=""
plot320=""
error640=""
error320=""
corners=""
for run in "$@"; do
    [ -s "$run/command.log" ] || { echo "code_delay: no $run/command.log" >&2; exit 1; }
    corner=$(basename "$run")
    cat "$run/command.log" >> "$data/$corner.log"
    case " $corners " in *" $corner "*) ;; *) corners="$corners $corner" ;; esac
done
for corner in $corners; do
    log=$data/$corner.log
    for mode in 640 320; do
        suffix=_ps
        [ "$mode" = 320 ] && suffix=_half_ps
        period=1562.5
        [ "$mode" = 320 ] && period=3125
        raw=$data/${corner}_$mode.raw
        code=0
        while [ $code -lt 16 ]; do
            value=$(sed -n "s/^phase_c${code}${suffix} = \([-0-9.eE+]*\)$/\1/p" "$log" | tail -1)
            [ -n "$value" ] || { echo "code_delay: $log has no phase_c${code}${suffix}" >&2; exit 1; }
            echo "$code $value" >> "$raw"
            code=$((code + 1))
        done
        # phases are folded into one period, so unfold each against its ideal place
        awk -v t="$period" 'NR == 1 { first = $2 }
            { d = $2 - first; d -= t * int((d - $1 * t / 16 + 1.5 * t) / t) - t; print $1, d }' \
            "$raw" > "$data/${corner}_$mode.dat"
    done
    plot640="$plot640${plot640:+, }\"$data/${corner}_640.dat\" using 1:2 with linespoints pt 7 ps 0.6 title \"$corner\""
    plot320="$plot320${plot320:+, }\"$data/${corner}_320.dat\" using 1:2 with linespoints pt 7 ps 0.6 title \"$corner\""
    error640="$error640${error640:+, }\"$data/${corner}_640.dat\" using 1:(\$2-\$1*97.65625) with linespoints pt 7 ps 0.6 title \"$corner\""
    error320="$error320${error320:+, }\"$data/${corner}_320.dat\" using 1:(\$2-\$1*195.3125) with linespoints pt 7 ps 0.6 title \"$corner\""
done

gnuplot <<PLOT
set terminal pngcairo size 760,720 font ",10"
set output "$png"
set multiplot layout 2,2 title "maadll fine codes, delay from code 0 (schematic, line and interpolator bench)"
set grid
set key top left
set xlabel "fine code"
set ylabel "delay from code 0 (ps)"
set xrange [-0.5:15.5]
set title "640 MHz, step 97.7 ps"
plot $plot640, x*97.65625 with lines dt 2 lc rgb "gray" title "ideal"
set title "320 MHz, step 195.3 ps"
plot $plot320, x*195.3125 with lines dt 2 lc rgb "gray" title "ideal"
set autoscale y
set ylabel "delay less code x step (ps)"
set title "640 MHz, from the ideal line"
plot $error640
set title "320 MHz, from the ideal line"
plot $error320
unset multiplot
PLOT

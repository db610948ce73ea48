# Line and interpolator bench: the line settles for ten periods after the operating point

## What was seen

The first step runs read the starting code from the third clk_in edge and the new one from the ninth,
and the lock point was searched over edges 3 to 7. At tt and 640 MHz the lock search ended at vctrl =
0.92493 V with the mean error over edges 3 to 7 at -0.40 ps, but in the step runs at that vctrl the loop
error (tap 8 copy less the next tap 0 edge) went -53, -26, -10, 0.1, 6.6, 10.9, 13.8 and 16.3 ps over
edges 1 to 8 and reached 18.6 ps by edge 11 (build/h3/tt4, step3_4, schematic). Every run would have
failed the bench's 1 ps lock check, and the code phases drifted with it (code 3 read 1452, 1455, 1457
and 1458 ps).

## Cause

A 60 ns run at the same point that saved vbn and vbp (build/h3/settle, a and b) shows vbp rising from
0.5754 V to 0.5802 V with a time constant of about three periods, while vctrl stays at 0.9249 V. The
operating point has the line at rest, and the switching cells pull the bias nets to a new average once
clk_in runs. The loop error settles at 19.1 ps (±0.3 ps) from edge 12 on, so the lock point found over
edges 3 to 7 was about 19 ps short of the true one. At 320 MHz the same run settles by edge 7, and single
cycles then move by about ±1.3 ps around the mean with the divider's loads every eight periods.

## Fix

Nothing is read before edge 11 now, in the band, lock, code and step runs alike. The starting code is read
over edges 11 to 14, the selects change at edge 10.75, the divider's load of the 15th tap 6 edge takes the
new code, and the new code is read over edges 17 to 20. The load of the 7th edge comes first, but the
selects have not moved yet, so it only reloads the starting code. The lock check compares the mean error
of each read window with 1 ps, because single cycles carry the divider's deterministic ripple, and the
largest single-cycle error is printed beside it (lock_cycle_error_max_ps).

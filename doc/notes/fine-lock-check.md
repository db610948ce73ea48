# Line and interpolator bench: the loop error moves with the code

## What was seen

The first full run at tt (build/h3/tt6, schematic) found band 0 and a lock point of 0.93208 V at 640 MHz
(mean loop error -0.04 ps over edges 11 to 15 with code 0), and band 6 and 0.88916 V at 320 MHz (-0.26
ps). All 64 step runs finished, but the bench stopped on its lock check: in step11_12 the mean loop error
over a read window was -1.17 ps, so it printed no code figure. Read offline from the same runs, the window
means span -1.29 to 0.42 ps at 640 MHz (5 of 32 runs over 1 ps) and -3.69 to 1.04 ps at 320 MHz (26 of
32 over 1 ps).

## Cause

vctrl is the same in every run, so the line's delay moves with the code and with the step. The likeliest
cause is the tap loading, since the selected mux gates and tap_mux's loading stage on vbn and vbp change
with the code. We have not shown it yet.

## Where it stands

Not mended. Either the lock point must be found at each starting code (one more short run per code), or
the check must allow the line's own spread with the code. The offline reading of the 640 MHz up steps
gives steps of 92.1 to 106.6 ps (DNL about 0.09 LSB), so the codes themselves are read well.

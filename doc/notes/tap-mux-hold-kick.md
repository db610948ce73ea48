# tap_mux: the half-rate hold kicked vbp once every eight periods

## What was seen

In the clean-clone CI run on the first version of the period-following hold, loop_half at tt read
locked = 0 (schematic, build/signoff/maadll/spec/loop_half/tt of that run). The error sat near +30 ps, and
on every eighth cycle, the divider's load period at half rate, it jumped by 9 to 12 ps for one cycle (cycles
29, 37, 45, 53, 61, 69 and 77), so it crossed 40 ps at cycles 45 and 69 and the 20 settled cycles never came.
At ss the same cycles dipped by 8 to 10 ps.

## Cause

The hold's head is a line cell's head on vbp. Its series switch was turned on only in half-rate mode while
a load was enabled, so the head drew its current pulse on the load cycles alone. Each pulse coupled into
vbp, which sets every cell's current, and the line was a few ps long for that cycle.

## Fix

The switch is now driven by half_rate alone, so in half-rate mode the head pulses on every edge, as a ninth
cell would, and the loop takes its load as a fixed part of the lock point. At 640 MHz the head stays off.

| run (schematic) | corner | locked | static error | worst excursion from the mean after cycle 20 |
|---|---|---|---|---|
| CI run, gated head | tt | 0 | 31.0 ps | +10 ps on every eighth cycle |
| build/own/lh_tt, head on every edge | tt | 1 | 32.0 ps | about ±4 ps, no eight-cycle pattern |
| build/own/lh_ss, head on every edge | ss | 1 | 6.8 ps | |

finepath_half on the same block gives 167.0 ps early at ff and 136.5 ps late at ss, 0 runt pulses and 0
unloaded steps (build/own/fph2). The static error at tt is still well over its 20 ps budget and wanders by
a few ps, which is the half-rate loop's own slow mode (design review R34), not this hold.

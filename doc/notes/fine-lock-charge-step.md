# Line and interpolator bench: the pump's charge at a 31 ps step

## What was seen

The fine bench now finds its lock point where the pump's net charge a period is zero, read through a 0 V
source between the charge pump and vctrl with the whole PFD enabled. The first lock runs at tt stepped at
the walk's 31 ps ceiling. Their charge jumped from period to period at a held vctrl: in the 320 MHz run at
0.88836 V in band 6, periods 6 to 14 gave 0.086, 0.158, 0.274, 0.151, 0.276, 0.154, -0.114, 0.200 and
0.049 fC. The pump gain is about 16 µA (1.46 fC a period at +89 ps of loop error at 640 MHz), so that
spread of 0.39 fC is worth about 24 ps of loop error, and the secant between two lock runs 10 ps apart put the
640 MHz zero-charge point 146 ps away.

## Cause

The trapezoidal rule rings on the pump's output current. Through each UP and DN pulse the current read at
the ammeter swings between about +80 and -60 µA from one time point to the next, and the swing is cut off
differently in each period by the clk_in breakpoints. Copies of the same run (private, in
build/finebench/num) gave:

| run | charge a period, periods 6 to 14 (fC) | CPU (s) |
|---|---|---|
| trap, 31 ps | 0.086 to 0.276, and -0.114 in period 12 | not read |
| gear, 31 ps | -0.040 to -0.071, and -0.108 and +0.167 in periods 12 and 13 | 176 |
| trap, 10 ps | -0.100 in period 6 and -0.067 in 7, then within 0.001 fC of -0.050 from period 10 | 279 |

## Fix

The lock runs step at 10 ps, where every settled period gives the same charge within 0.001 fC (worth less
than 0.1 ps of error). The walk keeps 31 ps. Because the ceiling also shifts the loop error by a few ps,
the walk's lock check reads its reference from a held run at 31 ps and the lock point's vctrl, run beside
the walk.

## The walk's ceiling and the truncation tolerance

The walk's own figures still move with the ceiling (step_convergence). We reran the tt convergence segment
of the clean-clone CI run on 81a70e4 (codes 15, 0 and 1, private copies in build/conv) with other settings,
against a reference at a 15.5 ps ceiling with trtol=1. The table gives the clk_fine rising edges' move
against that reference over the last 40 edges.

| run | mean move (ps) | largest move (ps) | CPU (s) |
|---|---|---|---|
| trap, 31 ps, default trtol (the walk) | 8.13 | 12.57 | 198 |
| trap, 15.5 ps, default trtol (the check run) | 0.85 | 1.49 | not read |
| trap, 31 ps, trtol=1 | 0.53 | 1.46 | 333 |
| gear, 31 ps, default trtol | 11.59 | 16.10 | 225 |
| trap, 15.5 ps, trtol=1 (reference) | 0 | 0 | 320 |

So the walk's edges converge once the truncation tolerance is tight, at 1.7 times the CPU, and not with the
default tolerance at 31 ps. The bench keeps the default, since the shift is common to every code and DNL,
INL and duty do not see it, and 1.7 times the walk would take CI past its time. fine_lock_hold and
step_convergence stay pending with this figure.

## Where the walk's shift builds up

We reran the tt convergence pair of a fine bench run on this revision (walk15_1_up_check at 31 ps and
walk15_1_up_fine_step at 15.5 ps, both with the default trtol, private copies in build/conv2 with more
nodes saved) and compared each node's edges. The shift builds up stage by stage and is not a reading error.

| node | rising edges, 31 ps less 15.5 ps (ps) | 20 to 80% rise at 31 / 15.5 ps (ps) |
|---|---|---|
| tap0a | -0.9 to -2.7 | 116 / 114 |
| tap8a | -2.5 to -4.5 | 121 / 119 |
| out_a, out_b | -0.3 to -4.6 | |
| fine_rise | -3.1 to -7.0 | |
| fine | -5.1 to -10.0 | 48 / 41 |
| clk_fine | -5.2 to -12.3 | 61 / 57 |

The 31 ps run took 2413 time points for 57 ns and the 15.5 ps run 4209, so the fast edges of the output
stages (40 to 60 ps) get two or three points each. Halving the point density of a run moves clk_fine's
crossings by about 2 ps at 31 ps and by under 0.8 ps at 15.5 ps, so linear reading between points explains
only a small part. The rest is the integration itself, which slows the fast edges at the coarse step. The
move also varies by 3 to 7 ps from one edge to the next, so it is not quite common to every code.

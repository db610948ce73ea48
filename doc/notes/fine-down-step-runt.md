# Fine path: a short low pulse after a down step at ss

## What was seen

The first run of the line and interpolator bench at every corner (private configuration, schematic,
build/s1/ss) met every fine row at tt and ff but gave 9 runt pulses at ss at 640 MHz, with land_late at
43.9 ps against its 50 ps floor. The ideal-tap finepath benches had given 0 runts and 73.3 ps there.
Every runt is a low pulse of 527 to 569 ps (0.34 to 0.36 T). Each follows a down step of mux B (15 to 14,
13 to 12, and so on, and 7 to 6 down to 1 to 0). The 320 MHz walk has none.

## Cause

A down step shortens one low pulse by one LSB (97.7 ps, 0.0625 T), so with 50% duty that pulse is
0.4375 T, which leaves 59 ps for duty and settling against the 0.4 T bound. At ss the duty is 48.8 to
52.2%, and the first clk_fine edge after the step comes about 106 ps before the new code's steady phase
(walk15_7_down, code 14: 954.3 ps, then 1050.4 and 1060.6 ps). The second edge is 10 ps early.

The mux outputs are the memory. At ss out_a and out_b rise from about 0.2 V to 1.3 V in about 600 ps,
because a minimum tap buffer (dll_line_taps, 0.42/0.84 µm) drives a transmission gate into about 30 fF:
the interpolator's inputs, the gate junctions, and the loading path's first stage (XMe1, 1/6 µm) with its
copy on out_b. When mux B leaves tap 8 for tap 7, out_b is still at 0.58 V on its way down from tap 8's
fall. It turns at about 0.44 V when tap 7 rises, where in steady state it would start near 0.2 V, so it
crosses mid-rail early and takes the mixing node with it.

## Attempts

Each was run on the ss segment walk15_7_down at 640 MHz, at the bench's ss lock point for the unchanged
cells, so the changed lines also sit off lock (/tmp runs, schematic):

1. Transmission gates 1.5 and 2 times wider: the line is 37 ps longer at the same vctrl, and the shortest
   low pulse falls to 0.308 and 0.235 T.
2. The loading path's first stage and its copy on out_b at half width: the shortest low pulse is 0.388 T,
   but the late landing margin goes to -7.5 ps, so the select change lands after tap 7 rises.
3. Tap buffers a and b 1.5 and 2 times wider: the late margins grow to 109 and 144 ps and the shortest
   low pulse is 0.394 and 0.389 T, but the line is 90 and 139 ps longer at the same vctrl, which the line's
   top speed (band 0 at ss, extracted) cannot give away.

## Where it stands

Mended for the runts by a restoring stage behind each mux, which takes the loading path and the
interpolator off the pass-gate node (note "tap_mux: restoring stages and the falling-edge pair"). The line
and interpolator bench at ss now gives 0 runt pulses in both modes. The late landing at ss got worse
instead, because the restoring stage leaves ld1 low for a shorter time, and it stays pending.

# A lost first pulse threw the loop bench's edge count off by a period

At ss the open-loop search run at vcal read a line of 3.16 ns, twice its real length, and the false-position
search that followed stalled without reaching the start point. The line leaves its operating point fast and
settles over some ten cycles, and at ss its first pulse narrowed until it died before tap 8 (tap 8 reached
only 0.42 V). Tap 8's edges were then one fewer than tap 0's, so pairing the eighth edges by count paired
each tap 8 edge with the wrong reference edge. The closed-loop measurement, which paired by count from the
first tap 0 edge, had the same exposure.

Fix: the search traces the eighth tap 0 edge through taps 1 to 8, taking at each tap the first edge after
the one before, and loop_meas does the same with every tap when the bench gives it the inner taps. A pulse
that dies inside the line leaves its reference edge without a copy, and that cycle is skipped. A line two
periods long still reads an error of one period, because every cell is shorter than a period.

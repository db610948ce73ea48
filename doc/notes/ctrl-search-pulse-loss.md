# Band search: the first trial stopped clk_logic at 640 MHz

The band search used to bisect from band 4. At 640 MHz that first trial never ended. With vctrl at vcal,
band 4 is 1.3 to 1.4 periods long, and the line's pulses narrow from cell to cell until they die inside
it. johnson_divider is clocked from tap 6, so clk_logic stopped, and maadll_ctrl, which runs only on
clk_logic, froze in SEARCH with cal_hold high. No trial ended, neither lock nor the time-out could come,
and the host port was dead too. A reset ran the same sequence again. At 320 MHz every band at vcal is
shorter than 1.12 periods and the search completed, which is why the loop benches and the model never
showed it.

## Runs

The line with its tap loads (the characterisation deck's loads), clk_in at 640 MHz high for 52.6% of the
period (a 781 ps pulse with 40 ps edges), vctrl held at vcal
(vdd/2), each band for 30 ns (private decks, schematic, build/pulse_loss). The length is tap 0 to tap 8 on
one edge, in periods.

| corner | band 0 | band 1 | band 2 | band 3 | band 4 |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 0.97 | 1.08 | 1.18 | 1.24 | dies after tap 6 |
| ss, 1.71 V, 85 °C | 1.01 | 1.11 | 1.21 | 1.28 | dies after tap 7 |
| ff, 1.89 V, -40 °C | 1.05 | 1.14 | dies after tap 7 | dies after tap 5 | dies after tap 4 |

At 1.71 V and -40 °C even band 0 dies at vcal, after tap 6 at ss and at ff (cells of 200 to 260 ps).
At 1.71 V and 27 °C (tt), at 1.71 V and 85 °C (ff), and at 1.89 V and -40 °C (tt and ss), bands 0 to 2
pass every tap, from 0.95 to 1.22 periods (build/pulse_loss/cross).

The pulses die by losing duty, not by slowing down. In band 4 at tt the taps' duty grows from 61% at
tap 0 to 69% at tap 5, 81% at tap 6 and 99% at tap 7, and tap 8 stays high. A dead tap reads 1 in the
sampler, so a dead line looks short to the search as well. ff at -40 °C is the worst corner: band 2 dies
at tap 8 with cells of about 230 ps. At 320 MHz (same decks, 3.125 ns) every band at vcal passes every
tap at tt, ss, ff, ss at -40 °C and ff at 1.71 V and 85 °C, from 0.48 to 1.27 periods.

## Why nothing caught it

The loop model passed every edge through a line of any length, and its closed-loop wrapper clocked the
controller every 16 (or 8) reference edges whatever the line did. The transistor loop benches start from
preset codes and skip the search. The line and interpolator bench ran the search's trials on transistors,
but read a line whose edges died before tap 8 as one period long and went on. No bench watched tap 6 or
clk_logic during a trial.

## Fix

The search now steps up from band 0 and keeps the band below the first long one, so a trial is never more
than one band past the band it keeps, about 1.1 periods at 640 MHz. At 640 MHz it ends in band 0 after
one or two trials. The last 16 cycles of INIT also read the line at the window top in band 0. There it is
1.4 to 1.75 times shorter than at vcal, so a line that is long there, or has tap 6 high (past about 0.6 of
a period), may die in a band-0 trial. Such an input ends in band 0 anyway, or at most one band lighter
than the search would pick, so it goes there without a search. In the
quick decks band 0 at the window top is 0.61 to 0.85 periods at 640 MHz at tt, ss, ff and the crossings at
1.71 V, and taps 1 to 8 read 00000111 or 00001111 at tap 0's rise (build/pulse_loss/vtop). The sampler in
the whole core reads a little later in the cycle: in the trial bench (below) init reads taps 7 and 8 high
at tt, taps 6 to 8 at ss and tap 8 at ff. So at 640 MHz the search is skipped at ss, and at tt and ff it
tries band 0, which reads long (88 and 83 ps past a period at vcal), and ends there. At the cold crossings
band 0 at vcal loses taps 7 and 8 in the quick decks, while tap 6 and the taps before it still run, so
clk_logic runs on. The whole core has not been run through the search there.

A search of eight trials takes 4.8 µs, against 1.8 µs for the bisection.

The directed checks in Icarus stopped their clock while the model line was over 1.3 periods, and the old
search hung there. The loop model loses its pulses past the limits measured at its corner (note "Loop
model: a long line loses its pulses and stops clk_logic"). Since the divider counts clk_in out of lock, both
stop the clock only in lock (note "Divider: clk_logic from clk_in out of lock"). The trial
bench steps the search on the whole transistor core at 640 MHz with the Verilated maadll_ctrl, trial by
trial (note "Band search on the whole core"). There the old search's band 4 trial stalls at ss (clk_logic
gave 10 of its 24 edges, build/trial_old_ss), while at tt and ff band 4 settled at about 1.41 periods with
every edge. The difference from the quick decks above is the input's duty cycle: the quick decks' clock is
high for 52.6% of the period, the benches' for 50%, and with a 50% clock tap 8 of band 4 at tt still runs
at 81% duty. The new search calibrates to band 0 with no stall at tt, ss and ff (build/trial_new_tt, ss,
ff). The line and interpolator bench runs the same upward search.

An input so fast that band 0 at the window top loses its pulses, from about 1.4 times the top of the range
in the whole core, still stopped clk_logic in INIT and never reported cal_failed. The divider now counts
clk_in out of lock, which ends that (note "Divider: clk_logic from clk_in out of lock"). The specification's
out-of-band input is 1.1 times the top. There (1096, 967 and 1176 MHz at tt, ss and ff,
against the line bench's range_640) band 0 at the window top is 1.06 to 1.13 periods and passes every tap
(build/pulse_loss/fast), so it skips the search and runs into the time-out in band 0.

# Band search on the whole core

The trial bench (`maadll_bench trial`, meas/trial_bench.cpp, deck body benches/core/trial.sp) runs the
band search at 640 MHz on the whole transistor core with the Verilated maadll_ctrl in the loop. The
controller is clocked once on every rising clk_logic edge that the core gives, and its inputs are the
sampler's outputs (pattern, early, late, vlow, vhigh) read 300 ps before that edge. Every stretch in which
the controller's band, init, cal_hold and enable stay constant is one transient of its own. The core is fed
as in the loop bench: clk_in with 40 ps edges through 100 Ohm and 5 fF, every control a static level
through 1 kOhm, 50 fF on both clock outputs.

## One run a stretch

Each run starts from its own operating point. vctrl is set by .ic to its value at the clk_logic edge where
the previous stretch ended (the window top, 15/22 of vdd, for the first), and the band bits, init,
cal_hold and enable are the controller's. bias_init's divider taps are held at their ratios through the
operating point, as in the line and interpolator bench (note "Line and interpolator bench: bias_init's
divider in the operating point"), and the operating point goes straight to gmin stepping, because direct
Newton from 0 V takes the sampler reference's xhigh_po body term out of range at ff. The divider's reset is
released at 2.1 ns, so the first clk_logic edge comes about 26 ns after the controls change, close to the
25 ns of the product.

A run passes when it gives as many clk_logic rising edges as it has cycles. Fewer edges mean that tap 6
stopped and the search is stalled there, so the bench prints it and ends the chain for that corner.

## Why each run is short

A whole-core run costs 1.4 to 2.1 s of CPU a simulated ns (ss to ff), so the bench runs only the part of a
stretch where the line can change. The cycles that are not run are fed to the controller with the last
pattern read, and the bench says so in its output (fed_cycles). A corner whose search ends after one trial
took 17 to 25 minutes of CPU with the first trial run for all 24 cycles, and 887 s at tt with its 12
(signoff sim trial at tt, build/t_trial).

| stretch | cycles run | of |
|---|---|---|
| INIT, at the window top in band 0 | 3, standing for its last 3 | 22 (20 and two of the reset synchroniser) |
| trial starting more than 20 mV from vcal | 12 | 24 |
| later trial | 5 | 24 |

Either trial is run again for all 24 cycles when its last cycle is not steady or vctrl is still more than
20 mV from vcal at its last clk_logic edge. The last cycle is steady when the last two patterns agree and
tap 8 copies every tap 0 edge of that cycle at full swing.

bias_init pulls vctrl from the window top to vcal with a time constant of about 50 ns against the loop
filter, and the line lengthens for all of that time. Our first form ran the first trial for 10 cycles, with
no check at its end, and at ss the old search's band 4 trial still had every clk_logic edge after 10 cycles
while tap 8 had already stopped. Run for all 24 cycles, the same trial stalls (below). The first trial was
then run for all 24 cycles, 600 ns on the whole core, and at tt and ff that run was the last one of the
clean-clone CI run on 02fc822 still going at 115 minutes. It now runs 12 cycles: about 6 for vctrl to come
within 20 mV of vcal (2.8 time constants from the window top) and then the 5 that a later trial runs, with
the same check at its end. In the ss case above, tap 8 had made its last edge at 172.5 ns and clk_logic
its tenth at 252.6 ns, so a 12-cycle run would have shown the stall as missing clk_logic edges, and a
steady check on its last cycle would have failed on tap 8 in any case. In the 12-cycle run at tt (build/t_trial)
vctrl fell from 1.2275 V to 0.9145 V at the fifth clk_logic edge and 0.9018 V at the twelfth, the pattern
read 01110000 from the fifth edge on, and the search ended in band 0 with calibrated set, as the 24-cycle
run of the full form had.

`make trial-full` runs the same chain with INIT and every trial run in full (benches/core/trial_full.toml,
kept out of CI) and writes each corner's figures and run lines to build/trial_full/CORNER.txt. Its run at
tt (build/trial_full, 2540 s of CPU) read the same sampler outputs at all 22 INIT cycles (11000000 with
early and vhigh set) as the short form reads at its 3, and ended as the short form does: band 0 after one
trial, calibrated = 1, no stall and no missing edge.

## Figures

| figure | meaning |
|---|---|
| stalled | trials in which clk_logic stopped |
| clk_logic_missing | rising clk_logic edges missing over all runs |
| calibrated | 1 when the controller left the search with calibrated set |
| band | the band it chose, left out when it did not |
| trials | trial runs, counted once when a trial is run again |
| fed_cycles | controller cycles fed the last pattern instead of a run's own |
| cpu_s | CPU time of all the corner's ngspice runs |

The rows search_stall, search_clk_logic and search_calibrated hold the first three at every corner. For
every run the bench writes the band, presets, vctrl at start and end, the counts of clk_logic, tap 6 and
tap 8 rising edges and each pattern read (tap 8 first) to stderr, and keeps the run's waveforms as RUN.dat
in the run folder.

## Old search (4536196)

The binary search of 4536196 tries band 4 first. We ran the bench on a scratch copy of the tree with that
revision's sequencer.

At ss (build/trial_old_ss in that copy) the band 4 trial stalls: stalled = 1, clk_logic_missing = 14,
calibrated = 0, 958 s of CPU. vctrl falls from 1.166 V toward vcal (0.855 V), and the line grows to about
1.47 periods (tap 8 720 to 760 ps after the next tap 0 edge). The pattern is 00111000 for 5 cycles and
10011100 from cycle 6. Tap 8 makes its last rising edge at 172.5 ns (vctrl 0.872 V), tap 7 at 262.9 ns
and tap 6 at 275.0 ns (vctrl 0.860 V). After that tap 6 only swings between 1.13 V and the supply and the
dead taps stay high. clk_logic gives 10 of the trial's 24 edges, the last at 252.6 ns.

At tt (build/trial_old_tt) the band 4 trial does not stall. The line settles at about 1.41 periods with
vctrl at 0.901 V, tap 8's low level rises only to 0.04 V, and clk_logic gives all 24 edges (388 rising
edges on tap 6, 387 on tap 8). Bands 2 (00111000) and 1 (01111000) also read long, so the search chooses
band 0: stalled = 0, clk_logic_missing = 0, calibrated = 1, three trials, 1726 s of CPU.

At ff (build/trial_old_ff) the band 4 trial does not stall either. The line settles at about 1.41
periods with vctrl at 0.946 V, taps 6 to 8 stay at full swing, and clk_logic gives all 24 edges. The
pattern ends at 10011100 from cycle 17. Band 2 then read 00111000 (long) over 5 steady cycles. The chain
was stopped in its band 1 trial for lack of time, so ff has no figures.

So on transistors the old search stalls at ss, where band 4 at vcal is longest (1.47 periods), and not at
tt or ff (1.41 periods).

## Step-up search (8b4408b)

| corner | run folder | stalled | clk_logic_missing | calibrated | band | trials | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | build/trial_new_tt | 0 | 0 | 1 | 0 | 1 | 1224 |
| ss | build/trial_new_ss | 0 | 0 | 1 | 0 | 1 | 994 |
| ff | build/trial_new_ff | 0 | 0 | 1 | 0 | 1 | 1480 |

Every corner chose band 0 after one trial, because band 0 is already long at vcal at 640 MHz. INIT reads
11000000 at tt, 11100000 at ss and 10000000 at ff, a short line (0.69 periods at tt), so no corner skips
the search. In the band 0 trial the pattern moves through 11100000
and 11110000 to 01110000 (tap 8 low, long) by cycle 4 or 5, and tap 6 and tap 8 give 388 rising edges
each, every one at full swing. At the end of the trial the line is 88 ps (tt), 159 ps (ss) and 83 ps
(ff) longer than a period, with vctrl at 0.901, 0.857 and 0.946 V. Each chain ran 691 ns in two runs.

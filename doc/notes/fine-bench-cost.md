# Line and interpolator bench: where a run's time went

## What was seen

A run of the bench deck took about 90 s, of which 56 s came before the first time point. ngspice's own
accounting (`rusage all`) on one 640 MHz step run at tt (build/h3/tt6, schematic) gave 56.3 s of subcircuit
and parameter expansion, 3.7 s for the operating point and 25.5 s for 32.5 ns of transient. The deck
expands to 441,852 lines, about 215 for each of its 2,142 kit devices, and peaked at 2.1 GB.

## Cause

The expansion time grows much faster than the device count. Decks of nothing but nfet_01v8 instances
under the same kit header took 0.9 s for 200 devices, 5.0 s for 800, 9.3 s for 1,200, 17.2 s for 1,600,
19.8 s for 1,800, 30.1 s for 1,900, 43.5 s for 2,000 and 93.6 s for 2,400. The bench deck sat just past the
knee. Of its blocks, coarse_retimer alone holds 360 devices. Nothing in the retimer reaches the fine path
but its input gates: the first inverter of its clock chain on fine, its load gate on load, and the 16
gates of its phase mux on the divider's phases.

## Fix

The deck keeps those input gates, taken from coarse_retimer's own subcircuits (cr_inv, cr_nor2, cr_tg)
with the next gate or the mux node as their load, and drops the rest of the retimer and its output
driver. That leaves about 1,800 devices. Expansion then takes 17 to 36 s, depending on the machine's load,
and a run peaks at 1.4 GB.

With the whole retimer and with the stand-in, started the same way, the 640 MHz code phases differ by
0.8 to 1.3 ps, and the loop error (tap 8 less the next tap 0) by 2 ps (runs with a 10 ps step ceiling,
/tmp runs of step6_5 at tt, schematic). The bench finds its own lock point, so that shift moves the lock
point, not the code steps.

## The simulator's step

The same runs show what the step ceiling costs. Against a 5 ps ceiling, the loop error read 3.3 ps off
with the bench's T/50 (31 ps at 640 MHz), 0.3 ps off with 10 ps, and 1.1 ps off with T/50 and trtol=1.
clk_fine moved by 2.8 ps, 0.4 ps and 0.8 ps. The 10 ps ceiling takes 2.6 times the time points. The
offset is nearly the same for every code at 640 MHz, so the steps and DNL do not see it. At 320 MHz the
ceiling is 62 ps, and a walk segment rerun with 31 ps moved the code phases by 0.4 to 13.8 ps, which is
up to 0.07 LSB there. The bench keeps T/50 in both modes and its figures carry that floor.

## The loop blocks and the operating point

Two more costs came to light once each run was read with ngspice's `rusage all` (deck of the walk segment
0 to 8 at 640 MHz at tt, private runs in build/s5).

- **The loop blocks that hang on the c taps.** The whole pfd (137 devices) and phase_sampler (314) were in
  the deck, though with the loop open only their input gates touch the line. The deck now holds those
  gates, from pfd's and phase_sampler's own subcircuits, with the gates or load that follow them, and the
  PFD's idle outputs as levels. The deck falls from 1,826 to 1,413 devices, model expansion to 4.3 s
  (plus 1.7 s of parsing), the walk segment from 231 to 176 s with two runs side by side, and the peak
  from 1.40 to 1.09 GB. Its edges stay within 0.8 ps of the whole deck's (clk_fine's mean 0.01 ps, the
  loop error 0.14 ps) once the band plates are fixed (note "Line and interpolator bench: the band plates
  in the operating point").
- **The operating point.** The direct Newton iteration fails on this deck from all nodes at 0 V, so every
  run went on to dynamic gmin stepping: 730 to 860 iterations and 18 to 21 s a run, more than the model
  expansion. A run that starts from another run's operating point as a nodeset needs 37 to 45 iterations
  and 1.3 to 1.5 s, and lands on the same point (within 0.28 mV at one divider node and 1e-7 V elsewhere,
  with the band, the mode and vctrl all changed from the run that gave the nodeset). The bench now starts
  a corner's or sample's first run with gmin stepping (noopiter) and every later run from that run's
  operating point.

A mismatch sample draws its random device values in the deck's order, so cutting the deck gave every
sample a different draw: sample 5's vcal moved from 0.8991 to 0.9057 V and its band 1 error at vcal from
+58.9 to +39.4 ps.

## Where a tt run's CPU goes, and a trial of lock-search cuts

We ran the bench at tt and 27 °C before and after the cuts below, which were later taken out (see the last section) (build/cost/tt and build/cost/tt_after,
schematic, two runs side by side). The bench's own CPU count (cpu_s) fell from 3024 s to 2859 s, its runs
from 20 to 19 and its wall time from 1683 s to 1589 s. Each ngspice run takes one core, so the table
gives each phase's time from its runs' file times, which add up to within 6 s of cpu_s.

| phase | runs before | CPU before (s) | runs after | CPU after (s) |
|---|---|---|---|---|
| band search, 640 and 320 MHz | 6 | 327 | 6 | 336 |
| lock search, 640 MHz | 3 | 295 | 3 | 291 |
| lock search, 320 MHz | 3 | 493 | 2 | 301 |
| walk segments, 640 MHz | 2 | 602 | 2 | 615 |
| walk segments, 320 MHz | 2 | 1002 | 2 | 1043 |
| held runs for the walk's static error | 2 | 101 | 2 | 105 |
| step convergence (31 ps and 15.5 ps) | 2 | 208 | 2 | 171 |

The walk takes over half of the CPU. Its time points are set by the 31 ps ceiling (a 640 MHz segment of
232 ns has about 7,500), and a code takes one load period of eight cycles, so nothing there was cut. The
same holds for the other runs: every run of the deck costs about 30 to 40 ms a time point.

The trial cut three things in the lock search.

- **The first run with the whole PFD.** It started from the other runs' operating point without the PFD's
  own nodes. The direct iteration failed from there, and gmin stepping took the run to its first time point
  after 62 to 66 s. From the start with noopiter, as a corner's first run does, it takes 36 to 38 s.
- **Band 0's first point.** The band search never runs band 0, so the first lock run went to vcal itself,
  84 ps from T at 640 MHz. The trial took its error on from bands 1 and 2 (+100 ps), and the first point
  landed 5 ps from T.
- **The first probe.** The probe on the charge moved by at least 2 ps at a guessed pump gain of 16 µA. The
  runs read 18 to 19 µA in both modes, and at 320 MHz the lock point lay 1.1 ps away, so the 2 ps probe
  overshot and a third round followed. The trial guessed 19 µA with a smallest probe of 0.5 ps, the lock
  target, so 320 MHz ended in two rounds.

At 640 MHz the search still took three rounds, because the probe of 7.4 ps moved the line by only 6.3 ps
and left 1.4 ps. The 320 MHz lock run costs about 140 s and the 640 MHz one 85 s, so the two together save
about 190 s of a corner's lock search. A mismatch sample runs only 640 MHz and saves the 25 s of the first
operating point and any round that band 0's extrapolation spares it.

The lock point moved within its 0.5 ps target. Every other figure comes from runs at a vctrl 0.11 mV away,
and the walk's time steps fall differently from run to run.

| figure | before | after |
|---|---|---|
| lock_vctrl, 640 and 320 MHz (V) | 0.92941, 0.88825 | 0.92930, 0.88826 |
| loop_static_error, 640 and 320 MHz (ps) | 2.312, 0.553 | 2.599, 0.495 |
| lock_point_residual, 640 and 320 MHz (ps) | -0.091, -0.085 | +0.214, -0.140 |
| walk_static_error, 640 and 320 MHz (ps) | 4.116, 1.314 | 4.323, 1.272 |
| dnl, 640 and 320 MHz (LSB) | 0.102, 0.048 | 0.099, 0.049 |
| inl, 640 and 320 MHz (LSB) | 0.070, 0.120 | 0.061, 0.119 |
| duty_min and duty_max at 640 MHz (%) | 49.516, 50.479 | 49.647, 50.473 |
| duty_min and duty_max at 320 MHz (%) | 49.686, 50.332 | 49.671, 50.334 |
| land_margin_early and late, 640 MHz (ps) | 172.3, 184.1 | 172.4, 184.1 |
| land_margin_early and late, 320 MHz (ps) | 375.9, 343.4 | 375.9, 343.4 |
| midpoint_error, 640 and 320 MHz (ps) | 5.854, 3.646 | 5.503, 4.385 |
| lock_run_error_max, 640 and 320 MHz (ps) | 2.053, 0.593 | 2.138, 0.506 |
| repeat_shift_max, 640 and 320 MHz (ps) | 0.862, 1.357 | 2.098, 1.043 |
| code_spread_max, 640 and 320 MHz (ps) | 5.868, 4.722 | 6.377, 4.125 |
| step_convergence (ps) | 10.209 | 10.574 |

The band, vcal, runt, unloaded and rail gap figures did not change. The code phases moved by at most
1.3 ps at 640 MHz (code 8) and 0.6 ps at 320 MHz, and the code steps by at most 1.8 ps (code 7 at 640 MHz).
That is more than the lock point moved, but within what the bench itself reports for the walk: a code read
twice in one run differs by up to 2.1 ps (repeat_shift_max), and half the ceiling moves a code by 10 ps
(step_convergence). duty_pct went from 49.516% to 50.473%, since the worst code's side flipped while both
extremes moved by 0.13 percentage points or less.

## The ff corner

Part of ff's excess is the operating point. A private run at ff and -40 °C (build/cost/ff_probe, band search,
stopped during the first lock round) shows every 320 MHz band run falling back to gmin stepping from the
640 MHz runs' point and taking 124 to 136 s, against 57 to 66 s at tt. Its 640 MHz runs converged from that
point and took 50 to 65 s, and every run had about 10% more time points than at tt. So the trial gave each mode
an operating point of its own, for each PFD form. A second run (build/cost/ff_nodeset, band search only,
stopped there) took 80 and 88 s for the 320 MHz band runs after the first, with no gmin stepping, and read
band 7 at -189.0 ps against -188.5 ps. A whole ff corner has about nine such runs at 320 MHz. At tt every
run already converged from the 640 MHz point. The tt figures above come from the code before this
change, and tt has not been rerun with it.

At ff the 320 MHz line is still 189 ps short in band 7 at vcal, so its lock search starts from further off
than at tt and may take more rounds. The whole ff corner has not been run with these changes.

## Taken out again

The cuts above went into the clean-clone CI run on aa01dfd together with the band plate keepers (note
"Line: keepers on the band plates"). That run missed midpoint_half at ff (10.401 ps against 10) and lost
the 320 MHz loop's lock at ff, and the two changes were not separated, so both were taken out again and the
bench runs the lock search described in the note "Line and interpolator bench". In that run the bench took
3379 s of CPU at tt and 3419 s at ss.

## Where a whole-core time point goes

We ran the held run of the tt corner from the clean-clone CI run on 02fc822 again with `rusage all`, alone
on the machine (a scratch copy of its folder). Its 24.7 ns at a 31 ps ceiling took 1053 accepted time
points and 5248 Newton iterations, five a point, in 44.4 s of analysis, of which 35.2 s was device load.
Reading and expanding the netlist took 7.6 s. The deck holds 1,461 transistors: tap_mux 659, dll_line 296,
johnson_divider 225, charge_pump 63, the two interpolators 62, and the rest under 40 each. So a run's time
is the kit's BSIM4 evaluation of every device at every iteration, and the muxes carry almost half of it.

Tolerance options did not cut the iterations: abstol 1e-10 or 1e-9, vntol 1e-5, chgtol 1e-13 and
bypass each left them within 7% of 5248. On the lock round lock1 (10 ps ceiling, 2672 points, 97 s) we
tried other steps against its charge of -0.0101 fC a period and line error of 2.27 ps:

| ceiling and option | points | analysis (s) | charge (fC a period) | line error (ps) |
|---|---|---|---|---|
| 10 ps, trap (as the bench runs it) | 2672 | 97 | -0.0101 | 2.27 |
| 31 ps, trap | 1049 | 45 | +0.0632 | 4.60 |
| 31 ps, gear | 1224 | 64 | +0.1059 | 7.09 |
| 20 ps, gear | 1529 | 68 | +0.1221 | 5.47 |
| 20 ps, trap | 1445 | 69 | +0.0601 | 2.97 |
| 31 ps, trap, trtol 1 | 2006 | 94 | -0.0076 | 2.69 |
| 31 ps, trap, trtol 2 | 1470 | 70 | -0.0167 | 3.35 |
| 31 ps with breakpoints every 10 ps over the read | 4748 | 116 | -0.0145 | 2.00 |

The charge and line error were read by a scratch script over edges 11 to 15, as the bench reads them. No
cheaper setting gave the 10 ps run's charge: gear drifts, and breakpoints make ngspice cut its step after
each one. The 10 ps ceiling of the lock runs stays.

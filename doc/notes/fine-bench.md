# Line and interpolator bench

The fine bench (`maadll_bench fine`, meas/fine_bench.cpp, in CI at every corner and on the ten mismatch
samples) measures the fine codes on the fine path of maadll_core with the loop left open and vctrl held by
the bench. Every figure comes from short ngspice runs of one deck body, benches/fine.sp, run side by side
in folders of their own (run_decks), each with one thread. It gives the rows dnl, inl, duty and
glitch_free, their mismatch rows and dnl_stretch, and the project rows of the walk in both modes: its
runt pulses at 320 MHz, unloaded steps, landing margins and the interpolator's settled swing.

## The deck

The deck is the core of circuits/maadll_core.spice without its loop closed. clk_in comes from a pulse
source with 40 ps edges through 100 Ohm. ref_buffer, dll_line and line_bias are as in the core, and the
tap copies carry the core's loads: tap6c goes into a real johnson_divider, and every net has the core's
estimated wire load. Of the pfd and the phase_sampler only their input gates are there, built from their
own subcircuits with the gates or load that follow them: pfd's two input inverters on tap0c and tap8c, and
the sampler's ten input inverters on every tapNc and on the strobe. With the loop open the PFD's enable is
low and its outputs idle, so the deck holds them at those levels, the charge pump behind them stays
off, and loop_filter and bias_init sit on vctrl as in the core. vctrl is set by a bench source through 1
kOhm. The lock runs hold the whole pfd instead, with enable rising at the reset release, so the real PFD
drives the real charge pump while vctrl stays held. The pump's output reaches vctrl through a 0 V source
(vpump_sense), whose current gives the pump's net charge. The two forms of the PFD are in
benches/fine_pfd_gates.inc and benches/fine_pfd_whole.inc, and the bench copies one of them into each run
as fine_pfd.inc. Both sit after every other device, so a mismatch sample draws the same values for the
rest of the deck in either form. tap_mux takes vbn, vbp and the band bits, the interpolator drives an output_driver into 50 fF on
clk_fine. Of the coarse_retimer only its input gates are there too: the first gate of its clock chain on
fine, its load gate on load and its phase mux's 16 gates on the divider's phases (note "Line and
interpolator bench: where a run's time went").

The bottom plates of the line's band capacitors are held at 0 V through the operating point, where the
whole deck's search left them, because in the bands not chosen nothing else fixes them; this suits only
the plates whose output is low at that point (note "Line and interpolator bench:
the band plates in the operating point"). The operating point search of a corner's or sample's first run
starts with gmin stepping; every later run starts from that run's operating point as a nodeset.

The divider's half_rate pin is held high in both modes, so it loads every eight periods and a step costs
eight periods. Its load is one registered state of tap 6 either way, so the load's width and timing do
not change with the ratio. Every run starts from reset, released 100 ps into the run, before the first
clk_in edge at 200 ps: the muxes show code 0, and the divider loads with every eighth tap 6 edge from the
fourth on. Every run of one bench call, and of one mismatch sample, uses the same deck with the same
devices in the same order. Only `.param` values and the select sources change.

| parameter | meaning |
|---|---|
| period, half | 1562.5 ps and 0 at 640 MHz, 3125 ps and 1 at 320 MHz |
| bit0, bit1, bit2 | band |
| cal, vhold | cal = 1 copies bias_init's vcal node onto vctrl, cal = 0 holds vctrl at vhold |
| t_first, t_reset, t_stop, t_max | first clk_in edge, reset release, end, step ceiling (31 ps, 10 ps in the lock runs) |

The six Gray select lines are PWL sources in the run's fine_selects.inc, written by the bench from
fine_selects() and the walk's order: one 100 ps edge at each select change.

## Band and lock point

The band is the one the calibration picks at the corner. As in maadll_ctrl, the search steps up from band 0
with vctrl at vcal and keeps the band below the first one whose line reads long, so band 0 when band 0 is
already long and band 7 when none is. A line reads long when its mean loop error over edges 11 to 15 is
zero or more. To save rounds, each round runs two bands a mode (2r and 2r + 1) with both modes side by
side, and a mode stops at its first long band. When that band is the first of its round, the second has run
as well, but it is not read because the product never tries it. maadll_ctrl also skips the search when band
0 is long with vctrl at the window top. The bench does not run that point. Such a line is longer still at
vcal and gets band 0 here too, unless its pulses die there, which fails the bench as below. vcal comes from
the deck's own bias_init, with cal_hold low (note "Line and interpolator bench: bias_init's divider in the
operating point").

A held run whose pulses die inside the line has no length to read, so the bench fails on it and names the
mode, the band and the last tap with edges. A tap counts as having edges when it rises at least three times
over edges 11 to 15. This covers the lock runs and the walk's held run as well as the band runs.

The lock point is where the loop itself would hold the line: the vctrl at which the pump's net charge over a
period is zero, with the whole PFD enabled. In the product the loop settles there, and the line then sits a
static error e away from tap 8 - tap 0 = T, set by the PFD's input paths and the pump's mismatch. The search
runs the whole-PFD deck at a held vctrl and reads, over edges 11 to 15, the mean loop error and the charge
through vpump_sense a period. Its first point goes from the chosen band's run at vcal along the line's
expected slope of two periods per volt to an error of zero. While the line is more than T/4 off, the search steers on the error, as the band runs do, because out there the PFD's charge no longer tracks it
(at ss and -40 °C it stayed near 4.2 fC a period while vctrl moved by 7 mV). Within T/4 the next point moves
the way the charge pushes, by the error the charge is worth at a guessed pump gain of 16 µA (charge a period
for each second of error, as read at tt), between 2 and 200 ps. Secant points on the charge follow until
the charge, divided by the pump gain read from the two points of least charge, is worth at most 0.5 ps of
loop error. No round moves vctrl by more than 0.15 V. The loop error at that point is printed as
loop_static_error_ps. Nothing is read before edge 11, because the line drifts by about 70 ps while vbp
settles after the operating point (note "Line and interpolator bench: the line settles for ten periods after
the operating point"). The lock runs also give the time of the divider's loads against the clk_in edges,
which the walk plans its select changes by.

The lock runs step at 10 ps, because at the walk's 31 ps the trapezoidal rule rings on the pump's output
current and the charge a period moves by a few tenths of a fC (note "Line and interpolator bench: the
pump's charge at a 31 ps step"). The same ceiling also reads the loop error a few ps differently, so one
held run with the PFD's input gates at the walk's own ceiling and the lock point's vctrl goes beside the
walk. Its loop error (walk_static_error_ps) is the reference for the walk's lock check.

## The walk

The 32 steps of a mode, every step up (0 to 1 through 15 to 0) and every step down (15 to 14 through 0
to 15), go in two segments of sixteen steps: 0 up to 0 across the wrap, and 15 down to 15 across the
wrap. A segment spends about 20 periods before its first step settles, so two long segments cost 12%
fewer simulated periods than the four segments of eight steps used before. A segment sets the selects of its first code from the start, so the first two loads take it.
Each later load takes the next code, whose selects move four periods before it, as maadll_ctrl's walker
moves them. A code is read over four periods from 3.5 periods after the load that took it. The first
clk_fine edge after a step lands up to 25 ps off (down steps early, up steps late), and the second up to
2 ps, so the window starts after both.

At a held vctrl the loop error moves with the code, by about 1 ps at 640 MHz and 2 ps at 320 MHz, because
the taps' loads change with the selects, and by about 1 ps between runs with the simulator's time steps.
Each read window's mean loop error must lie within 0.05 LSB (5 ps at 640 MHz, 10 ps at 320 MHz) of the held
run's reading at the walk's ceiling, or the bench fails, and the code's phase is taken to the lock point,
tap 8 - tap 0 = T + e, as the loop would take it (locked_phase): every cell moves by -e/8, and a code by the
mean of its two taps' moves, which is c e/16 for code c and e/2 for code 0, whose mux B takes tap 8. The
description of this bench asks for the lock point to hold within 1 ps in every later run. The largest mean
over one run's windows, less the reference, is printed as lock_run_error_max_ps beside the largest
correction.

Since the correction is linear in e, the same readings also give the codes at a static error of +40 ps and
-40 ps, the edges of the static_error row. For example, at e = +40 ps the steps from code 15 to 0 and from
0 to 1 are each 17.5 ps short of T/16 and the other steps 2.5 ps long, so e alone gives a DNL of about 0.18
LSB at 640 MHz.

The walk steps at 31 ps in both modes. To show what that costs, each corner runs a short segment (codes
15, 0 and 1, across the wrap at 640 MHz) twice beside the walk, at 31 ps and at 15.5 ps, and prints the
largest move of a code's phase as read between the two as step_convergence_ps. The 640 MHz walk is the
one checked, because at the same ceiling its edges have the fewer time points a period.

| figure | meaning |
|---|---|
| dnl_lsb, inl_lsb | largest DNL and endpoint INL of the 16 codes, each from its first reading |
| duty_pct, duty_min_pct, duty_max_pct | duty furthest from 50% of every reading, and the lowest and highest |
| runt_pulses | clk_fine pulses under 0.4 T from a segment's first read to its last |
| unloaded_steps | steps whose gates never change before the next select change, or with a period around them without exactly one clk_fine edge |
| land_margin_early_ps | first gate edge of a step less (the earlier candidate tap's fall + T/8), worst step |
| land_margin_late_ps | (that fall + T/2) less the last gate edge of the step, worst step |
| mix_rail_gap_pct | xinterp.mix's distance from the rail it heads for, 20 ps before each out_a edge read, % of vdd |
| mux_rail_gap_pct | worst distance from the rail that out_a or out_b reaches between two of its mid-rail crossings in a read window, % of vdd |
| midpoint_error_ps | largest distance of an h = 1 code from the midpoint of its neighbours (code 16 is code 0 a period later) |
| dnl_static_plus40_lsb, inl_static_plus40_lsb | DNL and INL with every code taken to e = +40 ps, and the same for -40 ps (minus40) |
| loop_static_error_ps, lock_point_residual_ps, lock_point_charge_fc | static error e, the error the remaining charge is worth, and that charge a period |
| walk_static_error_ps | loop error of the held run at the walk's ceiling and the lock point's vctrl |
| step_convergence_ps | largest move of a code between the check segment at 31 ps and at 15.5 ps, 640 MHz |
| phase_cN_ps, step_cN_ps | code N's clk_fine phase after clk_in at the lock point, and the step from N to N + 1 (step_c15 is the wrap) |
| code_spread_max_ps, repeat_shift_max_ps | spread of one code's edges in a window, and the largest move of a code read again |
| lock_error_max_ps, lock_cycle_error_max_ps | worst mean loop error of a read window, and worst single cycle |
| lock_run_error_max_ps, phase_correction_max_ps | worst mean over a run's windows, and the largest phase correction |
| band, vcal, lock_vctrl, load_offset_ps | band, vcal, lock point, and where load k falls after edge 8k |
| runs, cpu_s, wall_s | ngspice runs, their CPU time, and the bench's wall time |

The 320 MHz figures carry `_half` before the unit (dnl_half_lsb, land_margin_early_half_ps,
phase_half_c5_ps). The gates of a step are the pa/na or pb/nb nets of the moving mux's old and new taps,
and the earlier candidate tap's fall is read on its tapNc copy. The landing window is T/8 to T/2 after the
earlier tap falls.

## Mismatch samples

A sample (SIGNOFF_SEED set, at tt) runs the band, its own lock point and the up walk at 640 MHz (one
segment) on one worker, and prints its static error, the codes, dnl_lsb, inl_lsb and duty_pct with the
lowest and highest duty. glitch_free is a corner row only.

## The cold slow crossing

With SIGNOFF_PROCESS at ss and SIGNOFF_TEMP at -40 the bench runs the same short form as a sample, on two
workers, and also prints runt_pulses from the up walk. It says so on stderr. The down walk, the 320 MHz
mode and the ceiling check are not run there.

## Cost

A corner starts at most two runs at once and a sample one, because each run peaks at about 1.4 GB and
signoff runs the corners and samples side by side. A 640 MHz segment simulates 131 ns and a 320 MHz one
262 ns, and the 320 MHz segments now step at 31 ps instead of 62 ps.

## Results

The clean-clone CI run on 1156f41 (schematic) gives, at tt, ss and ff: DNL 0.096, 0.160 and 0.146 LSB,
INL 0.128, 0.211 and 0.138 LSB, duty 46.96 to 48.17, 48.82 to 52.20 and 46.81 to 48.35%, and 0, 9 and 0
runt pulses at 640 MHz (note "Fine path: a short low pulse after a down step at ss"). Every 320 MHz walk
is clean. The bench's wall time was 1188, 1116 and 1678 s a corner and 615 to 729 s a sample, and its
CPU 1738, 1607 and 2563 s and 497 to 626 s. Eight of the ten samples gave DNL 0.153 to 0.363 LSB, INL 0.191
to 0.423 LSB and duty 42.29 to 56.36%. Sample 5 stopped on `out of range for ^` in bias_init's divider in
a lock run, with the divider under a .nodeset, and sample 10, whose lock point lies at 1.10 V, ran out of
the six lock rounds then allowed. The divider is now held by .ic through the operating point (a rerun of
sample 5's failing run then ended cleanly) and the search has ten rounds.

The second clean-clone CI run (d00367b, CI wall time 3282 s) gave sample 10 its figures (DNL 0.220 LSB,
INL 0.345 LSB, duty 46.34%), but sample 5 stopped again with the same `out of range for ^`, now in its
first lock run at vcal in band 0, with the divider held by .ic. So the overflow is not the divider's
operating point alone, and which expression overflows has not been traced. dnl_mismatch and inl_mismatch
are pending with 9 of 10 figures, and that run ended SIGNOFF FAIL because they were not listed.

The third clean-clone CI run (5749c29, CI wall time 3979 s, SIGNOFF OPEN) gave the same corner figures
within 0.04% of duty and 0.003 LSB (the code-0 correction and the .ic moved them slightly), nine samples
with DNL 0.153 to 0.363 LSB, INL 0.192 to 0.424 LSB and duty 42.29 to 56.36%, and sample 5 stopped as
before. The bench took 2607 to 3830 s of CPU a corner and 768 to 1000 s a sample there, with the machine
fully loaded.

Sample 5 was traced afterwards. Its failing lock run, rerun by hand with signoff's ngspice settings
(.spiceinit with ngbehavior=hsa), prints `Error: 2.51778e+277, 2 out of range for ^ in line
b.xsampler.xreference.xrlb.x0.brbody` during the operating point, before the gmin stepping that then
converges and lets the transient finish: the direct Newton iteration from all nodes at 0 V takes the
body expression of the sampler reference's xhigh_po resistor (its `**2` of the voltage across the body)
out of range. The bench's runner fails any run that prints an error, so the sample stopped. The deck no
longer holds the sampler's reference, the first run of a corner or sample goes straight to gmin stepping,
and every later run starts from that run's operating point (note "Line and interpolator bench: where a
run's time went"). Private runs of this revision at tt (build in a scratch copy of the tree) gave all ten
samples their figures: DNL 0.158 to 0.338 LSB, INL 0.141 to 0.411 LSB, and duty 42.48 to 57.08%, with
sample 5 at 0.253 LSB, 0.321 LSB and 46.98%. These draws differ from the earlier runs' because the deck's
devices changed. The corners at tt, ss and ff repeat the earlier figures within 0.008 LSB and 0.1% of duty.

The fourth clean-clone CI run (7c2337c, CI wall time 3903 s, SIGNOFF OPEN, 40 of 52 spec items passed)
repeats those private figures exactly: all ten samples give figures and meet dnl_mismatch and
inl_mismatch, and the corners give DNL 0.094, 0.160 and 0.139 LSB and INL 0.129, 0.212 and 0.138 LSB at
tt, ss and ff. The bench took 1964 to 2778 s of CPU a corner and 535 to 644 s a sample there, and 1298 to
1920 s of wall time a corner and 604 to 829 s a sample. signoff runs eight bench jobs at once and each of
them starts up to two ngspice runs, so the machine stays over-committed through the spec checks, and the
CI wall time fell by only 76 s although the bench's CPU fell by about a third; the loop benches took
longer than before (loop 1391 s, loop_half 1348 s against 1083 and 1045 s).

The first run with the lock point at zero pump charge (private, tt, schematic, build/finebench/tt) found
band 0 and a lock point of 0.92887 V at 640 MHz, and band 6 and 0.88799 V at 320 MHz. That run's search
still probed by the charge from its first point, 87 ps out, and took four lock rounds at 640 MHz and
three at 320 MHz. The static error is +5.4 ps at 640 MHz and +3.7 ps at 320 MHz, with the remaining charge worth
0.42 and -0.14 ps. The held runs at the walk's 31 ps read the same points 8.4 and 4.4 ps long, so the
ceiling alone moves the loop error by about 3 ps at 640 MHz.

| figure | 640 MHz | 320 MHz |
|---|---|---|
| dnl_lsb, inl_lsb | 0.108, 0.117 | 0.058, 0.078 |
| dnl and inl at e = +40 ps (LSB) | 0.250, 0.250 | 0.119, 0.119 |
| dnl and inl at e = -40 ps (LSB) | 0.271, 0.271 | 0.120, 0.120 |
| midpoint_error_ps | 9.18 | 8.86 |
| mux_rail_gap_pct | 13.01 | 0.54 |
| duty_pct (lowest to highest) | 47.00 to 48.09 | 48.38 to 49.39 |
| lock_run_error_max_ps | 0.29 | 0.31 |
| runt pulses, unloaded steps | 0, 0 | 0, 0 |
| landing margins, early and late (ps) | 175.1, 178.3 | 422.6, 304.1 |

The mux outputs at 640 MHz miss the 10% bound. In the high halves out_a and out_b peak about 13% of vdd
short of the rail in every read window, and the median half reaches within 7.5%. The low halves and the
whole 320 MHz walk settle. step_convergence_ps is 7.27 ps against its 1 ps bound. At 15.5 ps every
clk_fine edge of the check segment comes 4.8 to 7.3 ps earlier and the loop error reads 2.8 ps lower, so
most of the move is common to the codes, but the steps across the wrap still move by up to 2 ps.

The bench took 2305 s of CPU and 1682 s of wall time in 21 runs at tt, on a machine shared with other
work. The seven lock runs at 10 ps took about 100 to 220 s each, and a 320 MHz walk segment at 31 ps took
about 430 s, no more than it did at 62 ps, because the simulator's steps on that segment are set by its
edges more than by the ceiling.

The short form at the cold slow crossing (ss, -40 °C, build/finebench/ss_cold) found band 0 and a lock
point of 1.07138 V, with a static error of +21.2 ps (23.7 ps at the walk's ceiling), after six lock rounds
that started 503 ps long at vcal. Its up walk misses DNL, duty and glitch_free, because the mux outputs
reach only 1.33 V (note "Fine path: the mux outputs do not reach the rail at ss and -40 °C"). It took 798 s
of CPU in 11 runs. An earlier form of the search, which steered on the charge from the first point, went
off to a vctrl of 0.094 V there and stopped.

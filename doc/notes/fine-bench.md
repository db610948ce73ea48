# Line and interpolator bench

The fine bench (`maadll_bench fine`, meas/fine_bench.cpp) measures the fine codes on the fine path of
maadll_core with the loop left open and vctrl held by the bench. Every figure comes from short ngspice runs
of one deck body, benches/fine.sp, run side by side in folders of their own (run_decks), each with one
thread. It gives the rows dnl, inl, duty and glitch_free, their mismatch rows and dnl_stretch, and the
walk's landing margins and the interpolator's settled swing in both modes.

## The deck

The deck is the core of circuits/maadll_core.spice without its loop closed. clk_in comes from a pulse
source with 40 ps edges through 100 Ohm. ref_buffer, dll_line and line_bias are as in the core, and the
tap copies carry exactly the core's loads: tap0c and tap8c go into a real pfd, every tapNc into a real
phase_sampler, tap6c into a real johnson_divider, and every net has the core's estimated wire load. The
pfd's enable is low, so the charge pump behind it stays off, and loop_filter and bias_init sit on vctrl as
in the core. vctrl is set by a bench source through 1 kOhm. tap_mux takes vbn, vbp and the band bits, the
interpolator drives an output_driver into 50 fF on clk_fine, and the coarse_retimer, clocked by `fine`,
drives its own output_driver into 50 fF.

The divider's half_rate pin is held high in both modes, so it loads every eight periods and a step run
stays short. Its load is one registered state of tap 6 either way, so the load's width and timing do not
change with the ratio. Each run starts from an operating point with its code preset. The bench reads the
tap_mux select flops from the netlist and sets the master latch of each (node m1) to the starting code with
`.ic`, and it sets the divider to the Johnson state six clocks before the one that loads. Every run of one
bench call, and of one mismatch sample, uses the same deck with the same devices in the same order. Only
`.param` values and the `.ic` lines of the preset change.

| parameter | meaning |
|---|---|
| period, half | 1562.5 ps and 0 at 640 MHz, 3125 ps and 1 at 320 MHz |
| bit0, bit1, bit2 | band |
| cal, vhold | cal = 1 copies bias_init's vcal node onto vctrl, cal = 0 holds vctrl at vhold |
| a0 to b2, a0_next to b2_next | Gray selects before and after t_change |
| t_first, t_change, t_stop, t_max | first clk_in edge (200 ps), select change, end, step ceiling (T/50) |

## Band and lock point

The band is the one the calibration picks at the corner: the heaviest band whose line is still short with
vctrl at vcal, found by the binary search of calibrated_band(). Bands 4, 2 and 6 run side by side and then
the one band that settles the last bit. vcal comes from the deck's own bias_init, with cal_hold low (note
"Line and interpolator bench: bias_init's divider in the operating point").

The lock point is the vctrl at which tap 8 less tap 0 is exactly T. The bench runs vcal ± 0.1 V and then
one secant point at a time until the mean loop error over edges 11 to 15 is within 0.5 ps. Nothing is read
before edge 11, because the line drifts by about 70 ps while vbp settles after the operating point (note
"Line and interpolator bench: the line settles for ten periods after the operating point"). Every later
run checks that the mean loop error over each window it reads is within 1 ps of T, and the bench fails
when one is not.

## Codes and steps

Each of the 32 steps of a mode has its own run: every step up (0 to 1 through 15 to 0) and every step
down (15 to 14 through 0 to 15), so both wraps are included and the up runs alone give all 16 codes. A
run starts at its own code and reads it over edges 11 to 14. The selects move by one Gray step at edge
10.75, half a load period before the divider's load on the 15th tap 6 edge, as maadll_ctrl's walker does,
and the new code is read over edges 17 to 20. The bench generates the order from fine_selects() and
checks that each step moves one select bit.

| figure | meaning |
|---|---|
| dnl_lsb, inl_lsb | largest DNL and endpoint INL of the 16 codes read on the up steps (fine_linearity) |
| duty_pct, duty_min_pct, duty_max_pct | duty furthest from 50% of every code read before and after a step, and the lowest and highest |
| runt_pulses | clk_fine pulses under 0.4 T from edge 11 to edge 20 of every step run |
| unloaded_steps | steps whose gates never change, or with a period without exactly one clk_fine edge |
| land_margin_early_ps | first gate edge of a step less (the earlier candidate tap's fall + T/8), worst step |
| land_margin_late_ps | (that fall + T/2) less the last gate edge of the step, worst step |
| mix_rail_gap_pct | xinterp.mix's distance from the rail it heads for, 20 ps before each out_a edge read, % of vdd |
| phase_cN_ps, step_cN_ps | code N's clk_fine phase after clk_in, and the step from N to N + 1 (step_c15 is the wrap) |
| code_spread_max_ps, repeat_shift_max_ps | spread of one code's edges in a window, and the largest move of a code read in another run |
| band, vcal, lock_vctrl, lock_point_error_ps | band, vcal, lock point and its error in the lock search |
| lock_error_max_ps, lock_cycle_error_max_ps | worst mean loop error of a read window, and worst single cycle |
| runs, cpu_s, wall_s | ngspice runs, their CPU time, and the bench's wall time |

The 320 MHz figures carry `_half` before the unit (dnl_half_lsb, land_margin_early_half_ps,
phase_half_c5_ps). The gates of a step are the pa/na or pb/nb nets of the moving mux's old and new taps,
and the earlier candidate tap's fall is read on its tapNc copy. The landing window is the one of the
finepath benches, T/8 to T/2 after the earlier tap falls.

## Mismatch samples

A sample (SIGNOFF_SEED set, at tt) runs the band, the lock point and one run per code at 640 MHz, each read
over edges 11 to 14, and prints dnl_lsb, inl_lsb and duty_pct with the lowest and highest duty. The bench
says so on its standard error. A sample prints no walk figure, so glitch_free is a corner row only.

## Run cost

A run is dominated by its fixed cost. Reading the netlist and finding the operating point take about 40 s
of a run on a loaded machine, a 640 MHz step run (32.5 ns) about 90 s in all and a 320 MHz one (65 ns)
about 110 s. The band and lock search take 8 and 10 runs for both modes. A corner is then about 82 runs,
close to two core-hours, far from the 12 core-minutes CI allows. Each run also peaks at 1.7 GB (note
"Line and interpolator bench: memory of its ngspice runs"). Fewer, longer runs would cut the cost, for
example a run per eight steps.

## Results

The first full run at tt (build/h3/tt6, schematic) stops on the lock check (note "Line and interpolator
bench: the loop error moves with the code"), so the bench has no figures yet. It chose band 0 with the lock
point at 0.93208 V at 640 MHz, and band 6 with 0.88916 V at 320 MHz.

# Fine walk on the whole core

The whole-core fine walk (`maadll_bench fine_core`, meas/fine_core_bench.cpp) runs the whole transistor core of
circuits/maadll_core.spice closed at 640 MHz, with 50 fF on both outputs, and walks the fine code through
every code and across the wrap. It was the first source of the rows dnl, inl, duty and glitch_free, and
it is now a recorded run outside CI (`make fine`, tt and ss) that cross-checks the line and interpolator
bench (note "Line and interpolator bench") by its code phases, printed as phase_cN_ps as there. The deck
body is benches/core/fine.sp. It feeds the core the way the loop bench
does: clk_in with 40 ps edges through 100 Ohm, every control through 1 kOhm, and one supply for all blocks
because the bench reads no power.

## Start point and lock

The bench characterises the line and the presets at its own corner (the same parts as the loop bench's
short start), takes the band that the calibration would pick, and presets vctrl for a line 100 ps short of
that band's fit. The pump is enabled 10 cycles after clk_in starts, and the loop pulls in from there. We
tried starting at the fitted lock point itself, but the PFD then gives a whole-period DN pulse at enable
(see the note on the fine bench's lock start), so the 100 ps short start stays.

The first code is read about 46 cycles after enable. The bench checks the lock in the run rather than
trusting the count. It takes the mean loop error (tap 8 minus tap 0 minus T) over the first read window
and finds the last cycle since enable whose error lies more than 8 ps from that mean. The cycles from
enable to the end of that cycle are printed as lock_settle_cycles, and the run fails when they end after
the first read has begun. The 8 ps bound keeps a code's phase within about 0.08 LSB of where a settled
loop would put it.

## The walk

The selects are loaded inside the core by the divider's load pulse, once every 16 reference cycles, so
every code is held for exactly one 40 MHz cycle. The bench writes sel_a and sel_b as PWL sources (100 ps
edges, through 1 kOhm) with the Gray code of each step. Code c = 2k + h puts mux A on tap k and mux B on
tap k + h, and code 0 takes tap 8 on mux B. Every step moves exactly one select bit.

The divider leaves reset in state 0 and loads in state 4, so its first load follows the copy of clk_in
edge 3 on tap 6. reset_n rises at 2 ns and clk_in starts at 2.5 ns, so no tap 6 edge lands near the
release. Each select changes in state 12, eight cycles from the loads on either side. The bench does not
trust this plan. It finds the load pulses in the run (xcore.load) and fails when a select change lies
within four periods of one, which also catches a count shifted by a pulse lost in the line at start-up.

The glitch_free row asks for a walk up and down through every code and across the wrap. A corner run
therefore goes up from code 0 to code 15, across the wrap to code 0, back across it to code 15, and down
through every code to code 0. That is 32 steps and 33 codes held, as many steps as the fine path's own
block bench. A step down moves one mux back to the earlier tap, the opposite of the step up between the
same two codes, so the way up alone does not exercise it. The 17 codes read on the way down must land
where they did on the way up (repeat_shift_max_ps).

A mismatch sample only feeds dnl, inl and duty, which need the 16 phases and nothing else, so a sample
walks the 16 codes up once (15 steps) and never crosses the wrap. The bench tells a sample by
SIGNOFF_SEED, says so on its standard error, and prints walk_down_steps = 0. Its runt_pulses covers those
15 steps only and is not a glitch_free figure.

| phase | reference cycles |
|---|---|
| open loop, pump off | 10 |
| lock, to the first read of code 0 | about 46 |
| each code held | 16 |
| settling after each load | 4 |
| cycles read for each code | 8 |
| corner run, 32 steps | 578 (905.6 ns) |
| mismatch sample, 15 steps | 306 (480.6 ns) |

## Measurements

Each code's phase is the mean over its eight cycles of the clk_fine rising edge (vdd/2) after the last
clk_in edge, folded into one period. clk_in's load does not change with the code, which is not true of any
tap. The steps are the phase differences of adjacent codes, each folded into half a period either side,
and the 16 steps of the way up must add up to exactly one period or the bench fails. The LSB is T/16 =
97.66 ps.

DNL is each step over the LSB, less one, with the wrap step (15 to 0) included. INL is taken against the
endpoint line, code 0 to code 0 one period later. That line is fixed by the turn itself, since the 16
steps add up to T, while a best-fit line would hide part of a wrap-step error. dnl_lsb and inl_lsb are the
largest magnitudes, and the signed values are printed beside them. Duty is the mean high time over the
eight read cycles of every code held (including the repeats), and duty_pct is the one furthest from 50%.

Runt pulses are counted on clk_fine from the first read window of code 0 to the end of the last one, as
high or low pulses shorter than 0.4 T. A glitch inside a low phase therefore counts as up to three runts.
The bench fails when clk_fine has fewer than half its expected edges in that span.

The measurement code is in meas/fine.cpp and is tested in tests/fine_tests.cpp.

| figure | meaning |
|---|---|
| dnl_lsb, dnl_signed_lsb | largest DNL magnitude of the 16 steps, and its sign |
| inl_lsb, inl_signed_lsb | largest endpoint INL magnitude |
| duty_pct, duty_min_pct, duty_max_pct | worst, lowest and highest duty of the codes held |
| runt_pulses | clk_fine pulses under 0.4 T during the walk |
| phase_cN_ps, step_cN_ps | phase of code N, and the step from N to N + 1 (step_c15 is the wrap) |
| code_spread_max_ps | largest spread of one code's edges over its eight cycles |
| repeat_shift_max_ps | largest move of a code read again after the way up |
| lock_error_max_ps | largest loop error while a code was read |
| lock_settle_cycles, lock_read_cycles | cycles from enable until the loop error stays within 8 ps, and until the first read |
| lock_vctrl_fit, start_vctrl | the fitted lock point, and the preset 100 ps short of it |
| walk_steps, walk_down_steps | steps walked, and how many of them go down |

## Run time

The walk can't go faster than the divider loads, one step per 16 cycles, so the 32 steps alone take 512
cycles (800 ns). The divider's half-rate input would halve that, as in the fine path's block bench, but on
the core the same pin also switches the muxes, the interpolator and the loop filter to the 320 MHz mode,
so the bench keeps it low.

We measured two per-ns savings on the same 100 ns piece of the walk at tt (codes 0 to 3, vctrl preset to
0.930, current schematics, one ngspice run each, load about 5 on 8 cores):

| run folder | change | CPU | time points | largest edge move |
|---|---|---|---|---|
| build/fine/s6/cmp50 | none (T/50 ceiling, default solver) | 636 s | 4055 | reference |
| build/fine/s6/cmp25 | T/25 step ceiling | 594 s | 3104 | 23.6 ps (tap 8), 18.9 ps (clk_fine) |
| build/fine/s6/cmpklu | KLU solver | 321 s | 4055 | 0.000 ps on every saved edge |

The coarser ceiling saves only 7% and moves the edges far past 0.5 ps, so the ceiling stays at T/50. KLU
takes the same time points and gives the same edges at half the CPU, so the deck now asks for it. The deck
already saves only the nine taps, clk_in, clk_fine, the load pulse and vctrl. Starting nearer the lock
point would have saved about 16 cycles more, but the PFD does not allow it (see above). Characterisation
is a separate cost of about 5 minutes a run, and is not yet shared between runs.

The corner runs below (tt and ss together on a machine loaded with about seven runs on eight cores) took
57.8 minutes at tt and 54.2 minutes at ss from start to figures. Of that, characterisation took 4.6 and
4.4 minutes, and the 905.6 ns transient 53.3 and 49.7 minutes, at about 97% of one core (ngspice's CPU
time read with ps at 48 minutes), which is about 3.4 s of CPU per simulated ns. That misses the 45 minutes
we aimed at, and the bench's `minutes` is set to 90, 1.5 times the slower run with a little rounding. A
mismatch sample walks 480.6 ns and took 33.3 minutes in all (4.9 of characterisation and 28.3 of
transient, build/fine/s6_mc2), also more than the 20 we aimed at. CI's thirteen runs would then cost
about 3 x 58 + 10 x 33 minutes, some 8.4 core-hours, so the bench is kept out of CI for now. Its
configuration is benches/core/fine.toml, which adds the bench to the project's own as fine_core.

## Results

Both corner runs are schematic, on the current circuits with the reworked tap_mux and the interpolator
before its floating-plate fix: `signoff sim
signoff/maadll.toml fine --corner tt --samples 0 -j 1 -D bin=build/fine/bin --out build/fine/s6_tt`, and
the same at ss into build/fine/s6_ss. ff was not run. Two mismatch samples were run from a private
configuration under build/ that holds the fine bench and one sample row only (`signoff sim
build/fine/s6/mc.toml fine --samples 2 -j 2 -D bin=build/fine/bin --out build/fine/s6_mc2`), because
signoff sim runs no fewer than two samples and would add the corner rows otherwise.

| figure | tt (build/fine/s6_tt) | ss (build/fine/s6_ss) | limit |
|---|---|---|---|
| dnl_lsb | 0.096 | 0.682 | 0.5 |
| inl_lsb | 0.098 | 1.054 | 0.8 |
| duty_pct | 44.93 (44.93 to 46.10) | 42.36 (42.36 to 57.17) | 45 to 55 |
| runt_pulses | 0 | 26 | 0 |
| steps, smallest and largest | 91.7, 107.0 ps | 42.1, 164.2 ps | |
| code_spread_max_ps | 3.6 | 32.3 | |
| repeat_shift_max_ps | 2.0 | 8.3 | |
| lock_error_max_ps | 12.6 | 28.4 | |
| lock_settle_cycles, lock_read_cycles | 30, 46 | 45, 47 | |
| lock_vctrl_fit, start_vctrl | 0.9289, 0.9669 | 0.9260, 0.9774 | |

At tt dnl, inl and glitch_free are met with a wide margin, and duty misses by 0.07%. The lowest duty is
that of code 2, both ways, and every code sits between 44.9 and 46.1%, so the output is short of 50% at
every code rather than at one. The fine path's duty (output driver and interpolator) would need to move by
about 1% to give margin.

At ss every row misses. Reading the run's waveform by code shows three things. The even codes, where both
muxes sit on the same tap, are spaced alternately 220 to 300 ps and 90 to 150 ps apart (298, 92, 272, 146,
233, 151, 223 and 147 ps from tap 0 to tap 8), while the line's own tap copies (tapNc) are spaced 169 to
231 ps, much as at tt where the even codes are even. The step therefore alternates with the parity of the
tap, which points at the mux inputs (tapNa, tapNb) or the mux gates rather than the line. Duty also swings
with the code, from 42.4% (code 2) to 57.2% (code 0 on the way up). Each step then leaves a runt of 0.20
to 0.40 T within three periods of its load, high pulses on the way up and low pulses on the way down (26
in all, about one a step). We think the runts come from the duty swing and the uneven steps meeting at the
transition rather than from the gating, but we have not shown it. Finally one code's edges spread by up to
32 ps over its eight cycles at ss (3.6 ps at tt), with the loop error steady at 16 to 18 ps, so the fine
path's output is not steady within a code either. A short ss run that saves tapNa, tapNb, out_a and out_b
would show which of the line's mux taps, the muxes and the interpolator carries the parity error and the
duty swing. The rows at ss will not be met until that is mended in the circuits.

The two samples (tt, schematic, build/fine/s6_mc2, the 16 codes walked up once) both picked band 1.

| figure | sample 1 | sample 2 | limit |
|---|---|---|---|
| dnl_lsb | 0.207 | 0.310 | 0.5 (0.3 stretch) |
| inl_lsb | 0.243 | 0.341 | 0.8 |
| duty_pct | 41.30 (41.30 to 47.95) | 43.33 (43.33 to 49.60) | 45 to 55 |
| runt_pulses over 15 up steps | 0 | 0 | |
| lock_error_max_ps | 12.7 | 42.4 | |
| lock_settle_cycles, lock_read_cycles | 44, 47 | 46, 46 | |

Mismatch widens the duty spread from code to code as ss does, and both samples miss the duty row. Sample
2 passed the lock check with no cycle to spare, and at ss the margin was two cycles, so the lock window is
tight and a later sample may fail the check rather than a row.

## Cross-check of the line and interpolator bench (this revision)

`make fine` ran on the repaired circuits at tt and ss (private folder build/s1/core, schematic). It took
about 35 minutes for both corners side by side, with the fine bench's corner runs on the same machine.

| figure | tt | ss |
|---|---|---|
| dnl_lsb | 0.107 | 0.178 |
| inl_lsb | 0.088 | 0.118 |
| duty_pct, lowest to highest | 47.01 to 48.01 | 48.81 to 52.47 |
| runt_pulses, 32 steps | 0 | 9 |
| lock_error_max_ps | 11.3 | 28.7 |

The whole core reads its codes on a loop that is not exactly at T: the mean loop error over the read
windows is about +17 ps at ss, and wanders between -2 and +21 ps at tt (R34). Its raw code phases
therefore differ from the line and interpolator bench's by up to 8.3 ps at tt and 18.0 ps at ss, growing
with the code. Taken to the exact lock point with each window's own loop error (locked_phase, the same
correction the line and interpolator bench applies), the two benches agree within 2.6 ps at tt and 3.9 ps
at ss at every code, inside the 5 ps the cross-check asks for. Those corrected figures were computed from
the run's saved waveforms with the formula of locked_phase, read over the same eight cycles as the
bench's phases; the bench now prints them itself as locked_phase_cN_ps.

Code 0 needs the right correction. Its mux B takes tap 8, so it moves by half the loop error, where a
code c >= 1 moves by c/16 of it. The first version of locked_phase moved code 0 by nothing, which left
code 0 13.9 ps apart at ss (note "Line and interpolator bench").

The 9 runt pulses at ss are the same low pulses after mux B's down steps that the line and interpolator
bench finds (note "Fine path: a short low pulse after a down step at ss").

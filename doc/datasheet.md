# maadll datasheet

maadll shifts the phase of the chip PLL's 640 MHz clock in 16 fine steps of T/16 (97.7 ps) and returns a
40 MHz clock shifted over 25 ns in 256 steps. At half rate it takes 320 MHz, steps by 195.3 ps and gives
128 codes. It runs from 1.8 V ± 5% between -40 and 85 °C on SKY130, and calibrates itself after reset.

Every figure in this datasheet comes either from the transistor schematic in ngspice with the kit's models
or from the C++ loop model, whose parameters are measured on the same schematic at the same corner in the
same run. Each table says which. The Results table is from the benches of the clean-clone CI run on
9166891, and the other tables name their runs (90453c9 or 24556aa, on the same circuits, for the fine-code
and landing rows, 81a70e4 elsewhere), with the bench named beside each. In the project rows the pump figures are from an earlier signoff sim, and rows that name no run are from the clean-clone CI run on 9166891. The commits 90453c9 and 24556aa come from an earlier working tree whose history was not kept, and this revision's circuits and benches were recovered from it. The corners are the specification's: tt (1.8 V, 27 °C), ss (1.71 V, 85 °C, high R
and C) and ff (1.89 V, -40 °C, low R and C). Nothing here is extracted. The delay line has a first drawing, and with the extracted line in the loop 640 MHz fails at every corner (section What was not run).

## Ports

| port | direction | function |
|---|---|---|
| clk_in | in | 640 or 320 MHz reference from the chip PLL |
| clk_fine | out | shifted 640 or 320 MHz clock, drives 50 fF |
| clk_coarse | out | shifted 40 MHz clock, drives 50 fF |
| clk_logic | out | unshifted 40 MHz clock of the logic and host port |
| rst_n | in | asynchronous reset; the divider takes it directly, maadll_ctrl releases it on clk_logic |
| half_rate | in | 320 MHz mode, changed only while rst_n is low |
| reg_addr[1:0], reg_wdata[7:0], reg_write, reg_rdata[7:0] | in, out | host register port on clk_logic |
| vdd, vss | supply | 1.8 V ± 5% |

The analog core (circuits/maadll_core.spice) and the control logic (rtl/maadll_ctrl.sv) are joined by
band[2:0], enable, init, cal_hold, locked (the divider's clock select), the Gray-coded selects sel_a[2:0] and sel_b[2:0], copy_sel,
coarse_sel[3:0] and load_pick from the logic, and pattern[7:0], early, late, vlow and vhigh from the phase
sampler. The transistor benches drive the core's controls from static levels through 1 kΩ, and the model
benches close maadll_ctrl, built by Verilator, around the loop model.

## Registers

| address | register | bits |
|---|---|---|
| 0 | control | 0 enable (reset 1), 1 recalibrate (self-clearing, reads 0), 2 band_override |
| 1 | band | 2:0 band in use on read, override value on write |
| 2 | phase | 7:4 coarse target, 3:0 fine target |
| 3 | status | 0 locked, 1 calibrated, 2 cal_failed, 3 false_lock_seen, 4 lock_lost, 5 half_rate |

lock_lost and false_lock_seen are sticky and are cleared only by writing 1 to their bit. A read never
clears anything, because the host port has no read strobe and a host that leaves the address at 3 would
otherwise lose the flag one clk_logic cycle after it was set.

## Operation

### Calibration and lock

enable resets to 1, so the part calibrates itself when rst_n is released. The sequencer in maadll_ctrl
counts clk_logic cycles (25 ns in both modes):

| step | cycles | init | cal_hold | pump | what happens |
|---|---|---|---|---|---|
| init | 20 | 1 | 0 | off | bias_init sets vctrl to the window top, the shortest delay, and the last 16 cycles read the band 0 line there |
| band search | 1 to 8 × (8 + 16) | 0 | 1 | off | vctrl at vcal, bands tried upward from band 0 |
| preset | 16 | 1 | 0 | off | vctrl back to the window top |
| acquire | up to the time-out | 0 | 0 | on | the line lengthens toward one period |
| locked | | 0 | 0 | on | after 32 cycles in a row inside the lock window |

Each band trial waits 8 cycles and reads 16 samples of the tap pattern, and the line is long when taps 1
to 8 hold a 1 followed by a 0 in at least 9 of them. The search tries band 0 first and steps up, and ends in
the band below the first one that is long at vcal (band 0 when band 0 is long, band 7 when none is). For
example, a line that is long from band 3 up gives the trials 0, 1, 2 and 3 and ends in band 2. At 640 MHz
band 0 at vcal is about one period long at every corner, so the search ends in band 0 after one trial, or
is skipped (below).

The search never tries a band far past the one it keeps, because the line loses its pulses once it is much
longer than a period, and its dead taps stay high, so it reads short. At 640 MHz and vcal the schematic line's pulses die
after tap 6 in band 4 at tt (about 1.3 periods) and at tap 8 in band 2 at ff (about 1.2 periods), while
bands 0 and 1 (0.97 to 1.14 periods) pass every tap at tt, ss and ff (private line decks, schematic,
build/pulse_loss, with clk_in high for 52.6% of the period; with a 50% clock the limits lie about 0.2
periods further out). A trial in a band that long would misread the line. The same holds for band 0 itself
when the input is near the top of the range, so the last 16 cycles of init read the pattern at the window
top in band 0. A line that is long there, or has tap 6 high (past about 0.6 of a period), on at least 9 of
the 16 samples skips the search and goes on in band 0. It locks there, or the time-out ends it in
cal_failed for an input above every band.

The divider that makes clk_logic counts tap 6 in lock, where the retimer needs its edge about T/4 ahead of
the code-0 fine edge, and clk_in otherwise, selected by the locked status bit. Out of lock, then, neither a
line that loses its pulses nor a starved reference buffer stops the logic: an input above the range, up to
the divider's own limit (below), runs through init, the search and the time-out to cal_failed (the logic
bench in the model; on transistors, the band search bench's fast form up to acquisition). In lock a line that loses its pulses before tap 6
still stops clk_logic; the lock keeps the line at one period, and in a clock gap line_bias's floor current
keeps the pulses (below). The limit is the divider itself: at ss an input above about 1.4 GHz (1.6 times the
top of the range) gave no clk_logic edge in private whole-core runs, from tap 0 or from tap 6, so there the
part neither calibrates nor reports (note "Divider: clk_logic from clk_in out of lock").

The PFD ignores reference edges until the first feedback edge after enable has passed, so every start is
short and the line lengthens toward one period. A sample counts toward lock when tap 8 is inside the lock
window (early and late low) and vctrl is inside the window comparators' thresholds (vlow and vhigh low,
through two flip-flops). In lock, 4 bad samples among the last 8 set lock_lost and the sequencer starts
again from the preset. The false-lock detector reads taps 1, 2, 3, 5, 6 and 7 (taps 4 and 8 sit on the
sampling edge in lock) and restarts the same way when 4 of 8 samples show a line of two periods. If lock is
not reached 4 µs after the band search, counted across false-lock restarts, cal_failed is set and the pump
stays off.

Whenever the pump is off and cal_hold is low, init is asserted, so vctrl is never left floating (after
cal_failed, with enable cleared, in reset). Without it leakage would walk vctrl out of the window within
milliseconds, the line would stop and clk_logic with it.

### Phase codes

The fine code c = 2k + h selects tap k on mux A and tap k + h on mux B. The select buses are Gray codes of k
and of (k + h) mod 8, in the order 0, 1, 3, 2, 6, 7, 5, 4, and a mux B select of 0 means tap 8, which stands
for tap 0 one period later. copy_sel is fine[3]. maadll_ctrl walks the combined code {coarse, fine} one step
a clk_logic cycle toward the target in register 2, the shorter way round, so every step changes one select
bit. At half rate the walk wraps at 128 and the coarse code's top bit is ignored.

The coarse selects and copy_sel are loaded in one of two counter states, chosen by load_pick. maadll_ctrl
sets load_pick to 1 for an up carry from coarse 3 to 4 and for a down carry into coarse 2, 3 or 10 (2, 3
or 6 at divide by 8), and to 0 for every other step. In those states the old and the new phase agree.

### Clock gaps

When clk_in stops in lock, DN stays on and vctrl falls. Below about 0.35 V line_bias steers a fixed current
into the starving bias, so the line keeps passing clk_in when it returns, the divider keeps clocking the
logic, and the sequencer sees the loss of lock, sets lock_lost and starts again from the shortest delay.
After a long gap the line is about three periods long, so the false-lock detector usually fires first, and
a false lock out of lock sets lock_lost as well.

## Results

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| lock_typical, lock: loop locks from a 0.1 ns short start | 1 | 1 | 1 | 1 | schematic, loop |
| settling: cycles to stay within 40 ps | at most 60 | 11 | 16 | 16 | schematic, loop |
| static_error: mean error over 20 locked cycles (ps) | at most 40 | 2.3 | 5.4 | 1.5 | schematic, loop (means still moving, pending loop_drift) |
| power at 640 MHz, both outputs on 50 fF (mW) | at most 4, at tt | 3.90 | 3.49 | 4.37 | schematic, loop |
| model_phase_step: time constants apart (%) | at most 20 | 4.4 | 9.6 | 26.9 | model against schematic, loop (missed at ff) |
| model_frequency_step: time constants apart (%) | at most 20 | 3.6 | 8.4 | no value | model against schematic, loop (missed at ff: no decaying step to fit) |
| lock_half_rate: loop locks at 320 MHz | 1 | 1 | 1 | 1 | schematic, loop_half (pending at ff: the error still wanders) |
| static_error_half_rate (ps) | at most 40 | 13.5 | 15.6 | 1.4 | schematic, loop_half |
| range_640: highest input frequency (MHz) | at least 640 | 996 | 879 | 1069 | schematic, line |
| range_320: lowest input frequency (MHz) | at most 320 | 72.8 | 97.8 | 33.6 | schematic, line |
| band_overlap: smallest overlap of adjacent bands (%) | at least 10 | 98.2 | 95.6 | 99.5 | schematic, line |
| bandwidth_640, every covering band (MHz) | 8 to 40 | 19.2 to 23.4 | 8.56 to 13.8 | 33.8 to 38.5 | model, model |
| bandwidth_320, every covering band (MHz) | 4 to 30 | 12.9 to 14.8 | 7.22 to 8.78 | 23.2 to 26.3 | model, model |
| cold_start at 640 and 320 MHz (µs) | at most 10 | 1.8 / 6.6 | 1.78 / 5.4 | 2.4 / 6.6 | model, model |
| logic_bench: failed checks | 0 | 0 | | | model, logic |
| logic_cases: cases run to the end | at least 6 | 8 | | | model, logic |
| reset_known: unknown outputs after reset | 0 | 0 | | | RTL in Icarus, reset |

The figures come from the benches of the clean-clone CI run on 9166891, on the schematic, read from its
bench folders, as are the README's. That run ended in SIGNOFF OPEN after 5071 s on 8 cores. The 320 MHz
loop at ff locked there, but its error still wanders by up to 9 ps, with a dip at cycles 65 to 67 where the
run on 1425355 swung to +56 ps as the PFD's flops fired a second time while their clock was still high
(pending lock_half_rate and pfd_half_rate_slip). Power is met at tt (3.90 mW). The transistor loop
overshoots the 0.1 ns step by 28.9 ps at tt and 54.4 ps at ff, so model_phase_step misses at ff, and the 1%
frequency step at ff gives no decaying step to fit. The loops' 20-cycle means still move by up to 8.3 ps
when the static error is read where they lock (pending loop_drift, design review R34). Against the run on
1425355 the static errors fell from 5.3 / 7.8 / 3.4 ps and model_frequency_step from 32.7 / 38.2 / 81.1%,
although on the loop's path only tap 6's buffer and clk_in gained a gate input, so on loops that still
move these are not settled figures.
The bandwidth rows take the pump's charge per cycle as I·e/C, which the pump does not quite deliver (see
Loop dynamics). The fine-code rows come from the line and interpolator bench (section Fine codes). Jitter
has figures only from runs outside CI, and coarse codes and the logic's flow have none yet.
signoff/pending lists each of them with its reason.

### Project rows

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| clock_gap: tap 8 and clk_logic run after a 100 ns pause | 1 | 1 | 1 | 1 | schematic, loop_gap (tt: 9166891; ss and ff: make sweeps on bf951f0) |
| bias_pole: line delay's time constant after a vctrl step (ns) | at most 0.8 | 5.82 | 7.31 | 4.48 | schematic, bias_step (9166891, missed) |
| pump_mismatch: worst up-down mismatch, 0.5 to 1.3 V, 20 and 40 µA, -40 and 85 °C (%) | at most 4 | 0.25 | 2.08 | 0.66 | schematic, pump (signoff sim) |
| vlow_threshold, worst of -40 and 85 °C (V) | at least 0.5 | 0.549 | 0.548 | 0.551 | schematic, sampler (9166891) |
| vhigh_threshold, worst of -40 and 85 °C (V) | at most 1.3 | 1.214 | 1.211 | 1.216 | schematic, sampler (9166891) |
| divider_reset_release: rst_n rising to the first clk_logic edge (ns) | at most 1000 | 24.2 | 24.4 | 24.1 | schematic, divider (9166891) |
| reset_release: rst_n rising to the logic leaving reset (ns) | at most 1000 | 75 | | | RTL in Icarus, reset |
| out_of_band: inputs at 1.1 f_max and 0.9 f_min not ending in cal_failed | 0 | 0 | 0 | 0 | model, model |
| glitch_free_half: runt clk_fine pulses over the 320 MHz walk | 0 | 0 | 0 | 0 | schematic, fine (a CI run before 9166891, not reread here) |
| walk_unloaded, walk_unloaded_half: steps not loaded cleanly, 640 / 320 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, fine (640 MHz: 9166891; 320 MHz: a CI run before it, not reread here) |
| land_early, land_early_half: first gate edge after its window opens (ps) | at least 50 | 158.1 / 375.9 | 277.8 / 585.9 | 78.3 / 209.6 | schematic, fine (640 MHz: 9166891; 320 MHz: 24556aa) |
| land_late, land_late_half: last gate edge before its window closes (ps) | at least 50 | 187.3 / 343.4 | 56.8 / 146.8 | 279.9 / 517.4 | schematic, fine (640 MHz: 9166891; 320 MHz: 24556aa) |
| mix_settle, mix_settle_half: mixing node short of its rail (% of vdd) | at most 10 | 0.15 / 0.01 | 0.72 / 0.02 | 0.06 / 0.01 | schematic, fine (640 MHz: 9166891; 320 MHz: 24556aa) |
| duty_centre: duty of every code at 640 MHz (%) | 47.5 to 52.5 | 49.59 to 50.62 | 49.43 to 50.51 | 49.99 to 50.87 | schematic, fine |
| fine_lock_hold, fine_lock_hold_half: the bench's lock point in later runs (ps) | at most 1 | 1.55 / 0.37 | 2.15 / 0.49 | 0.23 / 1.12 | schematic, fine (640 MHz: 9166891, missed; 320 MHz: 24556aa) |
| tap_spacing: adjacent tap spacings apart at the 640 MHz lock point, rising edge (ps) | at most 8 | 3.8 | 3.3 | 4.2 | schematic, line |
| ctrl_directed: failed directed checks of maadll_ctrl | 0 | 0 | | | RTL in Icarus, ctrl |
| fast_input_clk_logic: clk_logic edges missing from reset into acquisition, 1.45 times the top of the range | 0 | 0 | 0 | 0 | schematic, trial_fast (ss and ff: make sweeps on bf951f0) |
| fast_input_acquired: acquisition reached at that input | 1 | 1 | 1 | 1 | schematic, trial_fast (ss and ff: make sweeps on bf951f0) |

## Loop dynamics

The cell current is linear in vctrl through a kit poly resistor and the pump current is a copy of it, so
the gain per cycle is α = Icp·Kdl/C with Kdl the line's delay per volt at the lock point. The loop filter
has three MIM plates at full rate and six at half rate, so the same pump ratio serves both modes. The model
bench measures every block at the corner, finds each covering band's lock point on the measured line, and
prints α and the bandwidth there.

| filter (pF) | tt | ss | ff |
|---|---|---|---|
| full rate | 0.381 | 0.434 | 0.331 |
| half rate | 0.735 | 0.839 | 0.639 |

The filter, α and bandwidth figures of this section are from the model bench of the previous revision,
before the plates grew by 0.5%. The bandwidth rows in Results are from runs on the present filter.

The bias path has a pole that the loop sees. The line delay follows a vctrl step with a time constant of
5.0 ns at tt, 6.4 ns at ss and 3.9 ns at ff (bias_step bench), set by the mirror diodes that drive every
cell's head and foot. It is close to the loop bandwidth, so the model carries it, and the printed bandwidth
is taken from the model's simulated closed-loop response rather than from the first-order formula
F·ln(1/(1 − α))/2π wherever the two differ by more than 5%.

| model bench, 640 MHz, band 0 | tt | ss | ff |
|---|---|---|---|
| lock point (V) | 0.929 | 0.926 | 0.965 |
| α | 0.157 | 0.093 | 0.265 |
| bandwidth, simulated (MHz) | 23.9 | 13.9 | 39.6 |
| bias pole over the highest bandwidth | 1.28 | 1.71 | 0.99 |

At ss, band 2 is the last band that covers 640 MHz inside the window, at 1.21 V and 8.15 MHz. The loop
gain spreads about 4.4:1 from ss band 2 to ff band 0, through the filter (0.43 to 0.33 pF), the line's gain
and the pump current, and the pole's peaking lifts the ff bands. The filter was made 1.17 times larger to
centre this spread in the 8 to 40 MHz row, which leaves 2% at ss and 1% at ff.

The model takes the pump's step of vctrl as I·e/C with C from the filter alone. A held-error run of the
PFD, pump and filter at tt gives about a sixth less with the dump held ideally, because vctrl also carries
the gates and junctions of line_bias, the pump, bias_init and the sampler, and about a quarter less with the
real dump, whose swing is shared back at the switch edges. With the pump change described below, which
was held back, a characterisation deck measured this pump gain as 0.78, 0.75 and 0.82 at tt, ss and ff,
and with it in the model ss band 2 falls to about 5.6 MHz. The bandwidth figures above are
therefore optimistic, and the pump is on the pending list (pump_gain) until the dump follows vctrl and the
model's C includes every load on vctrl.

The loop bench runs the model on the same two steps as the transistor loop and fits a·exp(−n/τ) + c to both
error sequences over the same windows. The figures below are from the clean-clone CI run of this revision
before the filter's last change, on the schematic.

| loop bench | tt | ss | ff |
|---|---|---|---|
| phase step τ, transistors / model (cycles) | 4.11 / 4.40 | 7.94 / 8.05 | 2.41 / 2.52 |
| frequency step τ, transistors / model (cycles) | 3.48 / 4.62 | 9.28 / 9.53 | no fit / 2.54 |
| overshoot after the phase step, transistors / model (ps) | 19.8 / 6.9 | 24.7 / 2.3 | 31.4 / 13.8 |

The phase-step time constants agree, but the transistor loop overshoots the 0.1 ns step by more than the
model predicts. The cause is in the pump. The servo's replica capacitor sits on vss, so the servo's trim
current follows vctrl's slope and pushes the main sink the way vctrl is already going, and the dump node
swings by tens of mV during each error pulse and is shared back into vctrl at the switch edges. Moving the
capacitor to vctrl and doubling the dump buffer brought the overshoot at tt to 3.7 against 3.3 ps, but it
also showed the pump gain above, and with that gain in the model the frequency step missed at tt and ss, so
the change was held back (project rows phase_step_overshoot and pump_gain, pending).

![Lock transient at tt](plots/lock_transient.png)

The plot is the loop bench at tt on the schematic, as `make loop` draws it: the per-cycle error of tap 8
against tap 0 one period later for the transistor loop and the model, through the phase step and the 1%
frequency step.

## Fine codes

The fine path has two halves. Muxes A and B pick code c's taps and muxes A8 and B8 pick the taps four
later, on the same tap copies and the same select flops, so A8 and B8 carry code c + 8. Each mux drives a
restoring stage, so its pass-gate node carries only the gates' junctions and one inverter. Each half has
its own interpolator, whose inputs go through slope stages starved from vbn and vbp and loaded like a line
node through the band bits, so the overlap that places an h = 1 code at the midpoint follows T/8 in every
band, mode and corner. edge_combiner sets the fine clock on code c's rising edge and clears it on code
c + 8's, so both edges of clk_fine come from edges that the loop holds, and the output driver is
symmetric. The coarse retimer is clocked from the combiner's output.

The fine rows come from the line and interpolator bench, `maadll_bench fine`, in CI at 640 MHz at tt, ss
and ff and on ten mismatch samples at tt (note "Line and interpolator bench"). The same bench at 320 MHz
(`maadll_bench fine_half`, make fine-half) and its short form at ss, 1.71 V and -40 °C (lock point and the
up walk at 640 MHz, make sweeps) run outside CI (note "CI: what runs outside it"). It holds vctrl where the whole PFD and the charge pump
deliver no net charge a period, so the codes are read at the loop's own static error e, PFD and pump
mismatch included, and each code is taken to tap 8 - tap 0 = T + e with its own read window's loop error.
The band is the one the calibration picks. Every step of the walk, up and down and across the wrap in both
modes, runs in segments side by side, each started from reset at its own code. The step ceiling is 31 ps in
both modes. Figures are from the clean-clone CI run on 24556aa, schematic.

| figure, no mismatch | limit | tt | ss | ff |
|---|---|---|---|---|
| DNL at 640 MHz (LSB) | at most 0.5 | 0.102 | 0.107 | 0.107 |
| INL at 640 MHz, endpoint (LSB) | at most 0.8 | 0.070 | 0.118 | 0.107 |
| duty at 640 MHz over every code read (%) | 45 to 55 | 49.52 to 50.48 | 49.55 to 50.39 | 49.83 to 50.72 |
| runt clk_fine pulses over the 640 MHz walk | 0 | 0 | 0 | 0 |
| loop static error at the bench's lock point, 640 / 320 MHz (ps) | | 2.3 / 0.6 | -4.7 / -8.1 | 6.1 / 4.7 |
| DNL at e = +40 / -40 ps (LSB) | at most 0.5 | 0.183 / 0.193 | 0.180 / 0.264 | 0.241 / 0.212 |
| h = 1 code from its neighbours' midpoint, 640 / 320 MHz (ps) | at most 10 | 5.9 / 3.6 | 7.5 / 6.8 | 6.6 / 8.9 |
| mux pass-gate nodes short of the rail, 640 / 320 MHz (% of vdd) | at most 10 | 3.40 / 0.00 | 7.88 / 0.00 | 1.07 / 0.00 |
| DNL / INL at 320 MHz (LSB) | | 0.048 / 0.120 | 0.073 / 0.068 | 0.069 / 0.141 |
| duty at 320 MHz (%) | | 49.69 to 50.33 | 49.42 to 50.36 | 49.83 to 50.27 |
| band at 640 / 320 MHz | | 0 / 6 | 0 / 4 | 0 / 7 |

At ss, 1.71 V and -40 °C the short form gives DNL 0.124 LSB, a duty of 49.04 to 50.62% and
0 runt pulses, where the fine path before this revision gave 0.61 LSB, 31.6 to 39.7% and 252.

![Code to delay at 640 and 320 MHz](plots/code_delay.png)

doc/plots/code_delay.png is drawn by doc/plots/code_delay.sh from the three corner runs of that CI run.

Of the ten samples at tt, eight found the loop's lock point, at static errors of -119 to +79 ps, and gave
DNL 0.222 to 0.523 LSB, INL 0.151 to 0.523 LSB and worst-code duties of 47.44 to 56.54%. In samples 2 and 4
the pump and PFD deliver no net charge within T/4 of T, so the bench reports a failed lock and those
samples give no figure. dnl_mismatch, inl_mismatch and duty_mismatch are pending. The cause is the pump's
dump offset, which follows the mismatch between its main sources and the replica's (note "Pump: the loop's
static error under mismatch"). Each tap's path to its interpolator moves a code by 4.3 to 6.2 ps per
1 sigma of threshold mismatch, against the 1.7 ps that the DNL budget gives it (note "Fine path: which
devices set the code spread under mismatch").

Mux A's load sample comes from its a8 branch, and its flops and clock gate are faster than mux B's, so the
select change of mux A's down steps lands 56.3 ps before its window closes at ss (note "tap_mux: mux A's
down steps landed late at ss"). A short segment rerun at half the step ceiling moves the codes by 10.21,
8.67 and 15.07 ps at tt, ss and ff, most of it a common move of every edge, so the phases are converged to
a few ps and not to 1 ps (pending step_convergence).

Mean supply power over 20 locked cycles of the loop bench at tt, each block on its own supply.

| block | mW | block | mW |
|---|---|---|---|
| dll_line (cells, 27 tap buffers, dummies) | 1.608 | pfd | 0.285 |
| line_bias | 0.179 | charge_pump | 0.207 |
| ref_buffer | 0.130 | bias_init | 0.021 |
| tap_mux (four muxes, restoring stages) | 0.377 | phase_sampler | 0.117 |
| two interpolators and edge_combiner | 0.461 | johnson_divider | 0.201 |
| output drivers (two, 50 fF each) | 0.174 | coarse_retimer | 0.125 |
| total | 3.883 | | |

These are from the clean-clone CI run on 24556aa, on the schematic. The PFD's repair to its share (design
review R38) took it from 0.601 to 0.285 mW, and the faster parts of mux A added about 0.027 mW to tap_mux.

maadll_ctrl's power will be added from its flow report once the flow exists.

### Charge pump (R27)

The up source loses its headroom at the top of the window (0.41 V at ss for source, cascode and switch),
and no fixed NMOS copy follows it there. A half-size replica of the pump, with its switches held on, sees
the same compression, and a servo with complementary input pairs trims the NMOS reference until the
replica's up and down currents meet at vctrl. The main down current then tracks the main up current over the
whole window.

| pump bench | tt | ss | ff |
|---|---|---|---|
| worst up-down mismatch, 0.5 to 1.3 V, 20 and 40 µA, at -40 / 85 °C (%) | 0.19 / 0.25 | 1.18 / 2.08 | 0.04 / 0.66 |
| net charge behind the PFD at zero error, 0.5 / 0.9 / 1.3 V, -40 °C (ps) | 20.5 / 17.6 / -0.4 | 27.4 / 34.5 / 4.4 | not rerun |
| net charge as above, 85 °C (ps) | 18.2 / 16.9 / 8.3 | 26.0 / 30.7 / 15.7 | not rerun |
| pump power at 20 / 40 µA, 85 °C (µW) | 179 / 289 | 154 / 258 | 212 / 329 |

The mismatch and power rows are from `signoff sim signoff/maadll.toml pump --corner tt,ss,ff` at -40 and
85 °C on the pump as drawn. The net charge rows were rerun behind the PFD at its power share (private
pump bench runs build/pumpfix/drawn_tt and build/pumpfix/pump_drawn_ss, schematic), and ff was not rerun.
The net charge at zero error moves with vctrl and with temperature, and near 0.9 V it is now above the
pump's 14 ps share of the static-error budget at tt and ss. Since the DC mismatch stays under 2.1%, it
comes from the switching transients. The loop's own static error is read by the loop bench.

### Phase sampler and window comparators (R32)

The comparators take their thresholds from a small bandgap reference inside phase_sampler, so they stay
inside the pump's window at both supply ends and both ends of the temperature range.

| sampler bench | tt | ss | ff |
|---|---|---|---|
| vlow at -40 / 85 °C (V) | 0.551 / 0.549 | 0.550 / 0.548 | 0.552 / 0.551 |
| vhigh at -40 / 85 °C (V) | 1.214 / 1.210 | 1.211 / 1.206 | 1.216 / 1.213 |
| lock window late / early at 85 °C (ps) | 79 / 86 | 94 / 139 | 71 / 56 |
| wrong outputs over its cases | 0 | 0 | 0 |

In 60 mismatch seeds of the reference alone at tt (comparator offsets left out), the thresholds spread by
σ = 30 mV (vhigh) and 14 mV (vlow), so about one part in 60 would put vhigh above 1.3 V. No row covers this
yet. vhigh reads 1 while bias_init holds vctrl at the window top (1.23 V at tt); the lock count only runs
with the pump on, after vctrl has come down.

### PFD (R10), pfd bench at 640 MHz

| figure | tt | ss | ff |
|---|---|---|---|
| up and dn pulses a cycle at offsets +100, 0 and -100 ps | 1 and 1 | 1 and 1 | 1 and 1 |
| overlap of up and dn at zero error (ps), model bench | 220 | 291 | 167 |

### Other blocks

These figures are from each block's own bench at each corner. Their inputs come from bench sources shaped by
kit inverters, not from the line.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| divider | clk_logic during reset (V) | 1.80 | 1.71 | 1.89 |
| retimer | misplaced 40 MHz edges over its codes and four carries | 0 | 0 | 0 |

The retimer figures are from an earlier revision's runs of that bench, which no row names and which were
not rerun here. The retimer bench assumes 250 ps from tap 0 to the fine clock.

## What was not run

The first dll_line slice and the whole line are drawn in gdstk and are DRC and LVS clean on private
configurations, and no bench in CI simulates the drawn line. With the extracted line in the loop, 640 MHz
fails at every corner. At tt and ff the loop settles above the vhigh threshold (about 1.21 V), so lock is
never counted, at ss the line can't reach one period, and at tt the power is over 4 mW. The extracted
line's range figures (638.6, 568.9 and 671.6 MHz at tt, ss and ff) are read at vctrl 1.3 V, above the lock
window's top. Extracted, a slice runs at 0.64 of schematic speed in band 0. A trial with 2.5 times the head and foot current reached 871.9 MHz at ss on the
extracted line but drew 4.19 mW at tt, so it was not adopted (note "The drawn slice runs at 0.64 of schematic
speed in band 0"). The logic has not been through its flow, so its power and slack are unknown. The noise bench runs outside CI only (section Jitter, outside CI). In the clean-clone CI run on f6b69d2 one of the fine
bench's ten mismatch samples gave no figure, because its pump and PFD hold the line more than T/4 from T
(section Fine codes). The coarse bench is not written, so coarse codes have no figure, and the retimer's window has not
been checked since edge_combiner took over its clock, about 90 ps later at tt than the interpolator's output. The line bench and the fine bench's short form run at ss, 1.71 V and -40 °C in make sweeps, outside CI,
and the line bench ran once at ff, 1.71 V and 85 °C. The 320 MHz fine rows and the band search and clock
gap at ss and ff also run outside CI (make fine-half and make sweeps). The other blocks have not been run at the crossings, and the
whole-core walk and the noise bench were not rerun on this fine path. No transistor run of an out-of-band input was made; those cases run on the
model only. signoff/pending lists each of these.

# Loop benches on the whole core

The loop, loop_half and loop_gap benches each run one transient of the whole transistor core
(circuits/maadll_core.spice) in the deck body benches/core/loop.sp. The C++ side (meas/loop_bench.cpp)
writes clk_in, sets the preset, runs ngspice through run_deck and measures the waveforms. There is no
open-loop search any more. Each bench first characterises the blocks at its own corner (characterise), and
the line fit from that gives both the band and the preset.

## Start point

The band is the one the calibration would pick at that period (calibrated_band, the highest band still
short at vcal). vctrl is preset by .ic to the fit's value for a line 0.1 ns short (vctrl_for_delay at
T - 100 ps). Nothing else drives vctrl before enable, because the pump is off and init and cal_hold are
low. The pump stays off for 10 reference cycles, then enable rises through 1 kOhm a quarter period before
a clk_in edge.

The fit comes from the line alone, whose loads differ a little from the core's, so the line starts
87 to 97 ps short rather than 100 ps. The bench prints the error it really starts from (start_error_ps)
and the model is given the same preset.

The open-loop time was not cut. After 10 cycles (16 ns at 640 MHz) the line's error still moves by 7 to
9 ps over the last four cycles before enable (open_loop_drift_ps, every corner), so a shorter wait would
start the loop from a line that is still settling.

## Stimulus

clk_in is a PWL that the bench writes into core_clock.inc in its run folder. Every pulse has 40 ps edges
and reaches clk_in through 100 Ohm with 5 fF at the pin, so a frequency step or a pause falls exactly on
the chosen edge. The other controls are static levels through 1 kOhm, both outputs carry 50 fF, and each
block has its own supply source. The run uses trap with a step limit of T/50.

| bench | clk_in | preset | pump off | pump on | transient |
|---|---|---|---|---|---|
| loop | 640 MHz, 1% faster from cycle 80 | T - 100 ps | 10 cycles | 80 cycles, step, 40 cycles | 204 ns |
| loop_half | 320 MHz, half_rate high | T - 100 ps | 10 cycles | 80 cycles | 284 ns |
| loop_gap | 640 MHz with a 100 ns pause | T - 100 ps | 10 cycles | 44 cycles, pause, 80 ns | 266 ns |
| loop_lag (`make loop-lag`) | 640 MHz | T + 100 ps | 10 cycles | 60 cycles | 111 ns |

The step comes 80 cycles after enable because the settling row allows 60 cycles and the static error is
taken over 20 locked cycles after that. A loop that settles in 50 cycles still meets the specification and
must read locked = 1.

## What is measured

Every tap 0 edge is traced through taps 1 to 7 to tap 8 (traced_cycles), so a pulse that dies in the line
at start-up drops its own cycle and the count stays right. The error of cycle n is tap 8's copy of
reference edge n minus reference edge n + 1. Cycle 0 is the first cycle whose next reference edge comes
after enable, and from there on no cycle may be missing. A line locked on two periods reads an error of a
whole period.

| figure | meaning |
|---|---|
| settle_cycles | first cycle from which the error stays within 40 ps up to the step; left out when it never does |
| locked | 1 when the error stays within 40 ps for at least the last 20 cycles before the step |
| static_error_ps | magnitude of the mean error of cycles 60 to 79 (static_error_signed_ps keeps the sign) |
| static_error_drift_ps | mean of cycles 70 to 79 minus the mean of cycles 60 to 69, to show that the window is settled |
| power_mw | mean power of all twelve supply sources over cycles 60 to 79, power_BLOCK_mw for each source |
| open_loop_error_ps, open_loop_drift_ps | error of the last cycle before enable and its spread over four cycles |

The per-cycle errors go to loop_errors.dat in the run folder (cycle, time, error, vctrl at the cycle's end)
and the model's to model_errors.dat. `make loop` draws doc/plots/lock_transient.png from them.

## Model against transistors

The model runs the same stimulus: run_model_steps with the same band and preset, 80 cycles before the step
and 40 after. Both error sequences are judged by one rule. For a segment (cycles 0 to 79 after the phase
step, 80 to 119 after the frequency step) the final level is the mean of its last ten cycles. The fit
starts at the first cycle whose distance from that level has fallen below 90% of the step, which skips the
cycles that the pump's start and the loop's latency hold back, and runs to the end of the segment.

settling_time_constant (meas/settling.cpp) fits a·exp(-n/τ) + c by least squares. For each τ, a and c
follow in closed form, and τ is searched on a log grid from 0.2 cycles to twice the window, then refined
by golden section. It refuses a window shorter than 8 cycles, a best τ on either end of the grid, and a
decay smaller than four times the rms residual, so a flat or wandering window never yields a τ.

model_phase_error_pct is 100·|τ_model - τ_transistor|/τ_transistor, and model_frequency_error_pct the same
for the frequency step. The fit's start cycle, τ and the overshoot past the final level are printed for
both runs (phase_tau_cycles and model_phase_tau_cycles, and so on). When a fit fails, its own figures are
left out and its row fails as unmeasured, while the lock figures stand.

For example, at tt the transistor error held near -90 ps for four cycles after enable, came within 40 ps
at cycle 10 and peaked at +39.4 ps on cycle 22, 36 ps past its final level. The fit started at cycle 5 and
gave τ = 3.69 cycles. The model, started from -100 ps, moved from the first cycle, overshot by 11 ps and
gave τ = 3.65 cycles, 1.2% apart.

## Results

Schematic, one run per bench and corner, with the working tree's blocks as they stood at the run (the
charge pump was being reworked and its netlist at the time had the replica servo).

| figure | tt | ss | ff |
|---|---|---|---|
| band, preset vctrl (V) | 0, 0.967 | 0, 0.978 | 0, 0.995 |
| start error (ps) | -90.4 | -96.7 | -87.4 |
| locked | 1 | 1 | 1 |
| settle_cycles | 10 | 40 | 15 |
| static error (ps), drift (ps) | 4.4, -2.6 | 11.2, 5.1 | 1.3, -2.8 |
| power (mW) | 3.512 | 3.125 | 3.933 |
| phase step τ, transistors / model (cycles) | 3.69 / 3.65 | 6.33 / 6.65 | 2.09 / 2.11 |
| model_phase_error_pct | 1.2 | 5.0 | 1.0 |
| overshoot after the phase step, transistors / model (ps) | 36.3 / 10.8 | 36.0 / 4.9 | 43.0 / 18.8 |
| frequency step τ, transistors / model (cycles) | 4.07 / 3.80 | 9.23 / 7.82 | 3.53 / 2.13 |
| model_frequency_error_pct | 6.7 | 15.4 | 39.7 |
| wall time of the bench, characterisation included | 10 min 54 s | 10 min 6 s | 13 min 44 s |

The three corners ran side by side on one machine with other work on it.

## Half rate

loop_half runs the same body with half_rate high at 320 MHz, in the band that calibrated_band picks at
3125 ps, and stops after 80 cycles. It characterises only the line and the presets, which is all the
start point needs, and prints the lock figures above. The rows read loop_half.locked and
loop_half.static_error_ps.

| figure | tt | ss | ff |
|---|---|---|---|
| band, preset vctrl (V) | 6, 0.903 | 4, 0.834 | 7, 0.933 |
| start error (ps) | -92.9 | -91.8 | -94.3 |
| locked | 1 | 1 | 1 |
| settle_cycles | 60 | 6 | 5 |
| static error (ps), drift (ps) | 32.7, 4.1 | 27.8, -1.9 | 5.6 (signed -5.6), -12.7 |
| power (mW) | 2.379 | 2.037 | 2.668 |
| wall time | 8 min 44 s | 8 min 9 s | 14 min 48 s |

At tt the loop settles near +33 ps and its cycle-to-cycle spread of about ±4 ps touches 40 ps on cycle
59, which is why settle_cycles is 60. At ff the error wanders between -32 and +4 ps with no sign of
settling, so the 20-cycle mean is not a static error in the usual sense.

## Clock gap

loop_gap starts like the loop bench, pauses clk_in for 100 ns 44 cycles after enable and runs 80 ns past
the first clk_in edge after the pause. The pause skips exactly 64 pulses, so it starts and ends while
clk_in is low. restarted is 1 when the loop was within 40 ps for the four cycles before the pause
(locked_before_gap) and both tap 8 and clk_logic have rising edges more than 50 ns after clk_in returns.

| figure | tt | ss | ff |
|---|---|---|---|
| error before the pause (ps) | -8.5 | +34.2 | -0.3 |
| tap 8 edges more than 50 ns after the return, last one (ns) | 19, 79.1 | 19, 79.1 | 19, 79.1 |
| clk_logic edges more than 50 ns after the return, last one (ns) | 1, 66.6 | 1, 66.8 | 1, 66.5 |
| restarted | 1 | 1 | 1 |
| wall time | 10 min 18 s | 8 min 50 s | 13 min 14 s |

With this charge pump vctrl falls to about 3 mV during the pause, where line_bias's floor current is
fully on, and climbs back by about 1 mV a ns once clk_in returns.

## What is open

- model_frequency_step fails at ff (39.7%). The transistor error after the 1% step drops from +18 ps and
  then wanders by several ps, while the model decays cleanly. In an earlier run at ff the wander was large
  enough that no τ could be fitted at all.
- The transistor loop overshoots by 36 to 43 ps after the phase step, three to seven times the model's
  overshoot, although the fitted τ agree. At ss the error stays above 40 ps from cycle 26 to 39, which is
  why settle_cycles is 40 there. The fitted τ does not see the difference in shape.
- In an earlier run at tt (50 cycles before the step, while the charge pump was being reworked), the error held at
  +21 to +23 ps for 18 cycles after the frequency step before it decayed, and model_frequency_error_pct
  was 38%. The pump's response evidently depends on its recent history. This has not been traced to a node.
- The half-rate loop locks with a mean error of +33 ps at tt and +28 ps at ss, close to the 40 ps limit,
  and at ff it wanders between -32 and +4 ps.
- The clock gap passes only because vctrl now falls almost to ground during the pause. In a run at tt with
  the same line_bias and the charge pump as committed before its replica servo, vctrl stopped at 0.21 V,
  taps 0 to 5 passed every edge after the return, tap 6 lost 19 of 51 and stopped 50 ns after it, and
  tap 8 and clk_logic stopped after 21 and 23 ns (restarted = 0). The same run with line_bias as it was
  before its short cascoded copies let vctrl fall to 6 mV and gave restarted = 1. vctrl rises back through 0.2 to 0.3 V after a
  pause in any case, so the line may lose edges there later than this bench looks.

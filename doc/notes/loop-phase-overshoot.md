# Overshoot after the phase step: pump servo and dump node

The transistor loop overshoots the 0.1 ns phase step far more than the model. With the enlarged filter
(three 120 fF plates at full rate), the loop bench at tt gives 24.3 ps against the model's 7.6 ps, and at ff
35.2 ps against 14.7 ps, while the fitted time constants still agree (4.59 / 4.43 cycles at tt, 2.44 / 2.55
at ff). At tt the frequency step now misses (25.7%): the transistor settles in 3.72 cycles with 12.2 ps of
overshoot, the model in 4.68 cycles with 1.2 ps. We traced both to the charge pump, not to the bias path.
The fix and what it left are at the end.

The netlist of this revision still has the pump as it was (XCrep to vss, 4 µA buffer tails), and the model
has no pump gain. The change below fixed the phase step at tt and ss but left model_frequency_step missed
at tt and ss and model_phase_step missed at ff, and the pump gain it measured pulls bandwidth_640 under
8 MHz at ss. It was held back for those reasons, and every figure below that names a run under build/pump
comes from that held-back version.

## How it was found

We reran the loop bench's own deck at tt for 95 ns (50 cycles after enable), with the same clock, preset
and band, and saved the PFD outputs, the pump's internal nodes and the bias nodes. For each variant only
the charge_pump subcircuit was swapped. Each run took about 4 minutes. The errors below are traced like
the bench's, with the final level taken as the mean of cycles 40 to 49, so they are not the bench's figures
(its final level comes from cycles 70 to 79).

| run at tt | final level (ps) | overshoot (ps) | τ (cycles) |
|---|---|---|---|
| charge_pump as it is | -5.1 | 32.7 | 4.9 |
| dump held at vctrl by an ideal source | 0.1 | 15.9 | 3.8 |
| servo input tied to the preset, so its trim cannot follow vctrl | 5.4 | 1.9 | 8.3 |
| XCrep from replica to vctrl instead of vss | 6.4 | 2.2 | 7.3 |
| the same, with a 200 fF dump capacitor | 5.1 | 1.1 | 10.7 |
| the same, with break-before-make at the end of each pulse | 39.2 | 0.9 | 6.9 |
| XCrep to vctrl and the dump held at vctrl | 3.9 | 4.8 | 5.3 |
| model, for comparison (loop bench, final level over cycles 70 to 79) | | 7.6 | 4.4 |

Three of the candidates were cleared first:

- The first PFD pulse after enable is normal. In cycle 1, UP is 222 ps and DN 319 ps wide for an error of
  -89.5 ps, the same as the pulses that follow.
- The bias path is fine as one pole. We fed the transistor run's own vctrl waveform through the model's
  single pole (5.22 ns) and the measured line table. The predicted error follows the measured one within
  2 to 5 ps over the whole step, overshoot included (+27 ps against +27.6 ps at cycle 23). Three poles in
  series (0.56, 2.7 and 3.9 ns, the head and foot weighted equally) fit no better.
- The bench's sampling of the error is consistent with the line, for the same reason. The difference between
  model and transistors is in how vctrl moves.

## Cause 1: the servo's replica capacitor gives the pump momentum

The servo keeps the replica node at vctrl. XCrep (206 fF) sits from replica to vss, so whenever vctrl moves
the servo must supply XCrep times dv/dt to carry the replica along. It supplies it through nref, which also
drives the main dn sink at twice the replica's size. While vctrl falls, the main dn current is therefore too
large, and while it rises, too small, so the pump keeps moving vctrl in the direction it is already going.
In the run at tt, nref rises by 1 mV in cycles 2 to 5 while vctrl falls, and after the error has crossed
zero vctrl still falls for three more cycles (cycles 15 to 17, errors -2, +7 and +12 ps). This is the
overshoot, and the same term makes the frequency-step response history-dependent.

With the servo input tied to a fixed level, or with XCrep moved from vss to vctrl, the overshoot falls to
about 2 ps. With XCrep on vctrl, the replica follows vctrl through the capacitor and the servo only has to
correct slow drift. The servo's loop gain, broken at the replica sink's gate with the filter on vctrl,
then gives these phase margins (a scratch AC deck, not a signoff bench):

| condition | XCrep to vss | XCrep to vctrl |
|---|---|---|
| ff, 85 °C, 4 µA, 1.3 V | 52.3° at 26 MHz | 55.1° at 24 MHz |
| ff, -40 °C, 4 µA, 0.5 V | 63.7° | 65.2° |
| tt, 27 °C, 20 µA, 0.9 V | 76.8° | 78.6° |

ss was not run in that deck. The margins with the fix, at all three corners, are under "What went in".

## Cause 2: the dump node swings by tens of mV

In every pulse one current source runs into the dump for the length of the error, so at -90 ps the dump rises
by I·|e|/C, about 45 mV above vctrl, and the buffer (τ about 1.3 ns) has not recovered by the next pulse.
Because the switches are make-before-break, dump and vctrl are joined briefly at every edge. At the end of a
DN pulse vctrl jumps back up by about 1.7 mV out of the 5 mV the pulse moved it, and by 0.5 mV more when DN
starts. This takes 35 to 45% off the loop gain at large errors, and it depends on the last cycle's error.

This loss and the servo's momentum roughly cancel in the fitted τ at tt, which is why the time constants
have agreed while the shapes did not. With the servo fixed alone, the transistor loop settles in 7.3 cycles
against the model's 4.4, so model_phase_step would fail. Only with both removed (XCrep on vctrl and the dump
held ideally) does the transistor loop look like the model (τ 5.3 cycles, 4.8 ps of overshoot).

A larger dump capacitor makes it worse, because the buffer recovers more slowly. Break-before-make at the
end of the pulse removes the loss but leaves 39 ps of static error at tt, because the stalled drains now
shift the net charge. A buffer fast enough to hold the dump within a few mV would need about 1 mS of gm.

## Attempts on the pump

We first looked at the pump on its own with a held-error deck, kept under build/ and not a signoff bench.
It holds fb a fixed 90 ps early, on time and 90 ps late against ref for 13 to 20 cycles at tt, with the PFD,
line_bias, the pump and the full-rate filter, and reads vctrl once a cycle. The figure is the slope of the
step per cycle against the error, taken between the two held cases over the settled cycles, and the dump's
offset from vctrl over the last four cycles.

| attempt at tt | slope (µV/ps) | dump offset at -90 / +90 ps, mean (mV) | run |
|---|---|---|---|
| 1. charge_pump as it was | 47.3, still drifting | 7.4 / -8.4 | held_a_tt |
| 2. XCrep from replica to vctrl | 32.4 | 20.2 / -11.9 | held_b_tt |
| 3. as 2, dump held at vctrl by an ideal source | 40.5 | 0 / 0 | held_i_tt |
| 4. as 2, 512 fF dump capacitor | 25.4, still falling | 24.5 / -15.1 | held_c_tt |
| 5. as 2, buffer devices doubled | 37.8 | 10.5 / -8.9 | held_g_tt |
| 6. as 2, buffer devices tripled | 38.6, ±4 from cycle to cycle | 7.9 / -6.7 | held_d_tt |
| 7. as 6, 25 fF dump capacitor | 39.5, ±4 from cycle to cycle | 7.5 / -6.4 | held_f_tt |
| 8. as 2, buffer devices four times | 38.5, ±3 from cycle to cycle | 5.9 / -5.2 | held_h_tt |
| 9. as 6, 512 fF dump capacitor | 32.3 | 12.0 / -9.3 | held_e_tt |

With the servo fixed (attempt 2), the steps are steady and linear in the error, but the pump loses a fifth of
its charge against the ideal dump (attempt 3). A larger dump capacitor makes the loss worse again (attempts
4 and 9), as it did in the loop. Doubling the buffer's tails and folds (attempt 5) takes the slope to 37.8
µV/ps, within 7% of the ideal dump. Three and four times the buffer gain little more, and their steps swing
by a few µV/ps from one cycle to the next, so we kept the doubled buffer. It costs 16 µA more. The pump
bench gives 191 µW at -40 °C and 202 µW at 85 °C for the pump at tt and 20 µA (pump_tt), inside the pump's
0.3 mW share.

Note that even with the ideal dump, vctrl moves about a sixth less than the model's I·e/C. The model took C
from the filter alone, while vctrl also carries the gates and junctions of line_bias, the pump, bias_init
and the sampler, and the PFD's net pulse is not exactly the error. Before the servo fix, the servo's
momentum made up for this and for the dump loss, which is why the fitted time constants agreed while the
shapes did not.

## What was tried and held back

- XCrep from replica to vctrl.
- The dump buffer's input pairs, folds, cascodes and mirrors at twice the size (8 µA tails).
- A pump gain in the model. The step of vctrl in each cycle is g·I·e/C, where I comes from the pump tables
  and C from the filter deck as before. A new characterisation deck (pump_gain.sp) holds fb 60 ps late
  in one case and 60 ps early in the other, with the PFD, line_bias, the pump, the full-rate filter,
  bias_init, the sampler and the core's wire loads on vctrl, starting from 0.9 V. It reads vctrl once a
  cycle from cycle 6 to 10. The difference of the two steps divided by (I_up + I_dn)·e/C gives g, so the
  pump's own offset drops out. The loop bench now runs this deck with the others and writes g to its
  blocks.txt: 0.776 at tt, 0.745 at ss and 0.822 at ff (loop_tt_2, loop_ss_2, loop_ff_2).

The pump bench still meets pump_mismatch, with 0.28% at tt and 2.08% at ss (pump_tt, pump_ss) against
0.25% and 2.08% before. It was not rerun at ff.

The servo's loop gain was rechecked with XCrep on vctrl, broken at the replica sink's gate, with the filter
on vctrl held at its level through 1 GΩ (scratch AC deck, runs servo_CORNER). The lowest phase margin is
60.8° at ff, 85 °C, 4 µA and 1.3 V.

| corner, temperature | 4 µA, 0.5 V | 4 µA, 1.3 V | 20 µA, 0.9 V | 40 µA, 1.3 V | 40 µA, 0.5 V |
|---|---|---|---|---|---|
| tt, 27 °C | 72.9° | 69.5° | 79.4° | 86.6° | 83.2° |
| ss, 85 °C | 75.4° | 74.8° | 81.0° | 111.1° | 84.9° |
| ss, -40 °C | 79.2° | 82.4° | 82.0° | 111.3° | 86.1° |
| ff, -40 °C | 69.1° | 63.0° | 77.2° | 80.7° | 81.7° |
| ff, 85 °C | 68.5° | 60.8° | 76.2° | 80.5° | 81.1° |

At 40 µA and 1.3 V the servo has only 7 to 8 dB of loop gain at ss, because the replica's up source runs out
of headroom there. Its crossover is low, so the margin is large.

## Loop bench with the fix

`signoff sim` of the loop bench at each corner, with a configuration under build/pump that includes
signoff/maadll.toml and sets patience = 3, because the machine was loaded and the first tt run
(loop_tt_1) hit the 40-minute time-out. Transistor figures are schematic, the model is fitted in the same
run.

| figure | tt (loop_tt_2) | ss (loop_ss_2) | ff (loop_ff_2) |
|---|---|---|---|
| model_phase_error_pct | 11.12 | 1.61 | 22.18 |
| model_frequency_error_pct | 102.09 | 48.33 | 10.04 |
| phase τ, transistors / model (cycles) | 5.49 / 6.10 | 11.13 / 11.31 | 2.65 / 3.24 |
| phase overshoot, transistors / model (ps) | 3.7 / 3.3 | 0.9 / 0.2 | 16.1 / 9.9 |
| frequency τ, transistors / model (cycles) | 3.27 / 6.61 | 9.23 / 13.69 | 2.98 / 3.28 |
| frequency overshoot, transistors / model (ps) | 4.5 / 0.3 | 1.3 / 0.3 | 2.2 / 1.6 |
| settle_cycles, static error (ps) | 11, 5.8 | 14, 16.9 | 7, 2.5 |
| power_mw, pump alone (mW) | 3.436, 0.229 | 3.038, 0.191 | 3.860, 0.284 |
| pump_gain | 0.776 | 0.745 | 0.822 |

At tt and ss the phase step now agrees in shape as well as in time constant. At tt the transistor loop
overshoots by 3.7 ps against the model's 3.3 ps (24.3 against 7.6 ps before), and at ss by 0.9 against
0.2 ps. At ff the overshoot is 16.1 ps against 9.9 ps (35.2 against 14.7 ps before), and the transistor loop is
now faster than the model on the phase step, so model_phase_step misses there (22.2%), while
model_frequency_step is met (10.0%).

The frequency step does not. After the 1% step the transistor error holds for three or four cycles, falls
faster than the model's, undershoots its final level and then wanders back by several ps over the next 20
cycles (at tt from 20.9 ps down to -1.8 ps at cycle 15 after the step, then up to 4.9 ps at cycle 25). The
fit takes the mean of the last ten cycles as the final level while the error is still wandering, so the
transistor's time constant comes out at about half the model's. We have not traced the wander. The servo
re-trimming nref for the new vctrl, which would move the pump's offset and the static error with it, is
one candidate. Note also that the held-error deck measures g at 60 ps, while the frequency step runs at 0
to 30 ps, and at tt the phase step's time constant (5.49 cycles) is already 10% shorter than the model's,
so g may be a little low.

## Effect on the bandwidth rows

The pump gain lowers the model's loop gain everywhere the model is used, so the model bench's bandwidth
figures fall with it. We reran the model alone on the block files of the three loop runs, once with g as
measured and once with g set to 1 (`maadll_bench model --params`, files under build/pump/study_*). This is
a study on the loop runs' block files, not a run of the model bench.

| bandwidth over every covering band (MHz) | tt | ss | ff |
|---|---|---|---|
| bandwidth_640, g = 1 | 18.9 to 23.9 | 8.2 to 13.9 | 33.9 to 39.6 |
| bandwidth_640, g measured | 14.1 to 18.4 | 5.6 to 9.8 | 28.1 to 33.5 |
| bandwidth_320, g = 1 | 12.8 to 14.9 | 7.2 to 8.8 | 23.3 to 26.8 |
| bandwidth_320, g measured | 9.3 to 10.8 | 5.0 to 6.0 | 18.4 to 21.6 |

With g measured, bandwidth_640 misses its 8 MHz floor at ss on band 2, which locks at 1.21 V where the line
gain is lowest. The 8 to 40 MHz window is five to one while ss to ff spans about six to one here, so
scaling the pump current or the filter alone can't bring both ends in. Note that g was measured at 0.9 V
and band 2 locks near the window top, where it has not been checked.

## Baseline

The baseline loop bench runs used for the figures above, with this revision's filter, were
`signoff sim signoff/maadll.toml loop --corner tt` and `--corner ff`:

| figure | tt | ff |
|---|---|---|
| model_phase_error_pct | 3.45 | 4.70 |
| model_frequency_error_pct | 25.69 | 1.72 |
| phase τ, transistors / model (cycles) | 4.59 / 4.43 | 2.44 / 2.55 |
| phase overshoot, transistors / model (ps) | 24.3 / 7.6 | 35.2 / 14.7 |
| frequency τ, transistors / model (cycles) | 3.72 / 4.68 | 2.53 / 2.58 |
| frequency overshoot, transistors / model (ps) | 12.2 / 1.2 | 11.3 / 2.2 |
| settle_cycles, static error (ps) | 11, 5.8 | 7, 0.7 |
| wall time, characterisation included | 12 min 6 s | 15 min 35 s |

## Where this leaves the pump

Three attempts on the agreement between model and transistors are recorded so far: the filter enlarged by
1.17 (note "Loop bandwidth over 40 MHz at ff"), the servo fix with the doubled buffer, and the pump gain
in the model. The pump gain is the real finding. Even with the dump held ideally, vctrl moves about a sixth
less per cycle than I·e/C with C from the filter alone, and with the real dump a quarter less, so the model
bench's bandwidth figures are optimistic by that much at every corner. The next step is to take C from
everything on vctrl, and to bring g near 1 with a dump that follows vctrl (a faster buffer or a different
steering arrangement), before the pump gain goes into the model and the bandwidth rows are judged with it.

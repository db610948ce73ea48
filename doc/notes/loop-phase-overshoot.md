# Overshoot after the phase step: pump servo and dump node

The transistor loop overshoots the 0.1 ns phase step far more than the model. With the enlarged filter
(three 120 fF plates at full rate), the loop bench at tt gives 24.3 ps against the model's 7.6 ps, and at ff
35.2 ps against 14.7 ps, while the fitted time constants still agree (4.59 / 4.43 cycles at tt, 2.44 / 2.55
at ff). At tt the frequency step now misses (25.7%): the transistor settles in 3.72 cycles with 12.2 ps of
overshoot, the model in 4.68 cycles with 1.2 ps. We traced both to the charge pump, not to the bias path.
No fix is in the netlist yet.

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

ss was not run.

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

## What is next

Move XCrep to vctrl, and either carry the dump's loss in the model, from a characterisation deck that
measures the charge delivered per cycle against a held phase error with the PFD, pump and line_bias at the
bench's corner, or find a switch and dump arrangement that loses less. Both have to go in together to keep
model_phase_step met. The pump bench (mismatch over the window at both temperatures) and the PFD bench have
to be rerun with the moved capacitor.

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

# Line started 0.1 ns long (recorded run)

`make loop-lag` runs the loop bench's transient with the line preset 0.1 ns long instead of short, from the
same line fit, with no frequency step and no model. It has its own configuration
(benches/core/loop_lag.toml, which includes signoff/maadll.toml and adds one bench), so CI never runs it.
The bench reads MAADLL_LOOP_START=long from that configuration's command, and any value other than short
or long stops it.

The run at tt on the schematic (line_bias with the short cascoded copies, charge_pump as committed) took
7 min 19 s, characterisation of the line included, for a 111 ns transient. It started in band 0 with vctrl
preset to 0.895 V:

| cycle after enable | error (ps) | vctrl (V) |
|---|---|---|
| 0 | +102.8 | 0.895 |
| 2 | +98.7 | 0.835 |
| 6 | +225.8 (peak) | 0.867 |
| 19 | +31.1, within 40 ps from here on | 0.933 |
| 60 | +4.9 | 0.931 |

The first pump pulses pull vctrl down by 60 mV, as a DN pulse of most of a period would, and the error
grows to 226 ps. It then falls back and the loop locks on one period (locked = 1, settle_cycles = 19,
static error 6.0 ps over the last 20 cycles). The design review explains the return by feedback edges
that fall inside the PFD's reset and are lost, so the pairing falls back to the near reference edge. This
run did not save the PFD outputs, so it shows the outcome and not that mechanism. A start long enough to
stay clear of the reset would run on toward two periods, and the traced pairing would read it as an error
of a whole period with locked = 0. That start was not run.

The plot is doc/plots/lag_transient.png.

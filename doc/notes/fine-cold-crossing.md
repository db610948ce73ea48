# Fine path: the mux outputs do not reach the rail at ss and -40 °C

## What was seen

The line and interpolator bench's short form at the cold slow crossing (ss, 1.71 V, -40 °C, schematic,
build/finebench/ss_cold) picked band 0 and found the zero-charge lock point at vctrl = 1.07138 V, with a
static error of +21.2 ps. The up walk at 640 MHz then gave:

| figure | value | bound |
|---|---|---|
| dnl_lsb, inl_lsb | 0.604, 0.699 | 0.5, 0.8 |
| duty_pct (lowest to highest) | 30.6 to 40.0 | 45 to 55 |
| runt_pulses | 123 | 0 |
| midpoint_error_ps | 29.8 | 10 |
| mux_rail_gap_pct, mix_rail_gap_pct | 28.5, 25.8 | 10, 10 |

In the walk's waveforms out_a and out_b swing from 0.01 V to only 1.30 to 1.33 V, and clk_fine is high for
0.30 to 0.38 T in every period. The runt count is that short high time, which falls under the 0.4 T
runt width in nearly every period read, not stray pulses.

## Cause

The mux outputs rise too slowly at this corner to reach the rail within half a period at 640 MHz, so the
interpolator mixes two partial swings and its output crosses mid-rail late on the rising side. The same
measure gives 13% at tt in the high halves and 0.5% at 320 MHz (build/finebench/tt).

## Where it stands

Not mended here. The tap_mux is being reworked with restoring stages, which is where this must be fixed,
and the bench's mux_rail_gap_pct reads the mux nodes from one list, so it follows the new node names.
Note that the line itself reaches T at this corner only at vctrl near 1.07 V, against a vcal of 0.855 V.

## Band 0 at vcal loses its pulses

In the clean-clone CI run on 02fc822 the short form here stopped in its band search: band 0 at vcal lost
its 640 MHz pulses after tap 5, and a line whose pulses die has no length to read. maadll_ctrl never runs
that trial here. Its INIT votes in band 0 at the window top, and a line that reads long there or has tap 6
high keeps band 0 unsearched. The bench now runs that vote when band 0 at vcal loses its pulses: a held run
of band 0 at the window top, with taps 1 to 8 read on tap 0's rising edge as the sampler reads them. If
INIT would not keep band 0 the bench fails, since the product's first trial would then stop clk_logic.

At ss, 1.71 V and -40 C (signoff sim fine, build/t_cold) the line at the window top (1.166 V) is 168 ps
short of T with tap 6 high, so INIT keeps band 0, and the lock search starts there. It found zero charge
at 1.0678 V after five rounds, 11.4 ps of static error, and the up walk gave dnl 0.122 LSB, inl 0.161 LSB,
duty 49.04 to 50.59% and no runt pulse, in 926 s of CPU.

# tap_mux: mux A's down steps landed late at ss

At 640 MHz the select change of every step must land between T/8 and T/2 after the earlier candidate tap
falls. The loading edge follows out_a's tap, so for mux A's down steps (code 2k to 2k - 1) it comes from
the later of the two taps, and the path from that tap's fall to the last gate edge must fit in 3T/8, 586 ps.
With 50 ps of margin that is 536 ps at ss. Every other step loads from the earlier tap and must not land
before T/8, 245 ps with margin at ff. The path must therefore stay within 245 to 536 ps over the corners.

The clean-clone CI run on 81a70e4 gave a late margin of -114.0 ps at ss. Its walk (walk15_15_down at ss of
that run) shows every A down step late, by -14.1 to -54.4 ps, and the step from code 10 to 9 (taps 5 to 4)
at -114.0 ps. The B steps and the up steps landed 142 to 182 ps inside the window.

## Where the time went

We read the loading path in a private copy of the fine bench deck (build/landlate/priv/gen.py), at the CI
run's lock point and load offset for the corner, with tap_mux on its own supply source and a two-code walk.
Runs are under build/landlate/priv/runs.
The committed block reproduces the bench (-115.1 ps for code 10 to 9, -41.1 ps for 8 to 7). Times below are
after the fall of out_a's tap (tap 4 for code 8 to 7, tap 5 for 10 to 9), at ss.

| edge | committed, 8 to 7 (v0_ss_8_7) | committed, 10 to 9 (base_ss_10_9) | this version, 10 to 9 (v17_ss_10_9) |
|---|---|---|---|
| ld1 rises | 356 ps | 360 ps | 360 ps |
| en2 rises | 367 ps, 391 ps after ld1 fell | 435 ps, 460 ps after ld1 fell | 213 ps, 278 ps after ld1 fell |
| gclka falls | 467 ps | 535 ps | 410 ps |
| last gate edge | 631 ps | 700 ps | 529 ps |
| ld1 low | 381 ps | 385 ps | 425 ps |

Two faults added up. First, the clock gate waited for its enable. en2 is set through the enable latch
while ld1 is low, and the restoring stage's skew leaves ld1 low for only about 380 ps at ss. The path from
ld1's fall through ld1b, the latch and the three-pfet NOR took 391 ps, so gclka fell 100 ps after en2 rose
instead of with ld1. Second, for tap 5 the divider's strobe rose 97 ps before ld1 fell. The load sample
taken on that fall was caught late, en2 rose 75 ps after ld1, and that step lost another 70 ps.

At ff the same path takes 298 ps for the worst early step (code 1 to 0, build/landlate/priv/runs/v0_ff_1_0),
and en2 is up long before ld1 rises.

## Fix

- The enable latch is a skewed, stronger copy (tap_mux_latch_fast), and gate_enb drives the NOR's pfet
  next to the output, so rst and slowb keep the stack above it charged.
- ld1's nfet is 2.5 µm, which keeps ld1 low for about 430 ps at ss.
- The load sample that used to be taken on ld1's fall is taken on the fall of ld_a8, the loading branch of
  mux A8, which sits four taps after mux A and falls about 400 ps before ld1 does. The sample then has
  most of a period to settle. ld_a8 was an unloaded copy until now. It carries the sample latch and one
  minimum inverter for its complement.
- Only mux A's down steps are late-critical, so only mux A's flops and clock gate are made faster: the
  flops get a local clock inverter twice the size, lvt slave and output nfets (2 µm), and 1.2 µm slave
  pfets, and gclka's nfets are 7 µm lvt. Mux B keeps the slower flops and gate, which keeps its steps away
  from the early edge at ff.
- The restoring stage's ld nfet is lvt, in all four stages so that every mid still sees the same gates.

The load still lands on the first or second ld1 rise after the strobe, as before.

## Attempts

Each attempt was run in the private deck at ss on the worst step then known. Late margins are the bench's
(T/2 after the earlier tap's fall, less the last gate edge). Runs are under build/landlate/priv/runs.

| version | change, on the version above unless named | step | late margin | run |
|---|---|---|---|---|
| v0 | committed block | 10 to 9 / 8 to 7 / 4 to 3 | -115.1 / -41.1 / -53.7 ps | base_ss_10_9, base_ss_8_7, base_ss_4_3 |
| v1 | gate_enb on the NOR's output pfet | 8 to 7 | 1.6 ps | v1_ss_8_7 |
| v2 | and the strong enable latch | 8 to 7 | 10.2 ps | v2_ss_8_7 |
| v3 | every flop faster (0.84/2 µm clock inverter, 2 µm output nfets, 1.2 µm slave pfets) | 8 to 7 | 13.1 ps | v3_ss_8_7 |
| v4 | and 7 µm clock gate nfets | 8 to 7 / 10 to 9 | 19.3 / -16.9 ps | v4_ss_8_7, v4_ss_10_9 |
| v5 | v4 with a 2.5 µm ld1 nfet | 10 to 9 | 15.9 ps | v5_ss_10_9 |
| v6 | and a 1.5 µm ld pfet | 10 to 9 | 14.2 ps | v6_ss_10_9 |
| v7 | v5 with a 9 µm ld1 pfet | 10 to 9 | -13.6 ps, ld1 low fell to 379 ps and the late sample came back | v7_ss_10_9 |
| v8 | v5 with 2 µm slave pfets and a 3 µm clock pfet | 10 to 9 | 14.2 ps, the heavier clock ate the gain | v8_ss_10_9 |
| v10 | v5 with lvt ld and clock gate nfets | 10 to 9 | 35.4 ps | v10_ss_10_9 |
| v9 | and lvt flop output nfets | 10 to 9 | 38.5 ps | v9_ss_10_9 |
| v11 | and lvt slave nfets | 10 to 9 / 4 to 3 / 12 to 11 | 47.6 / 56.0 / 54.4 ps | v11_ss_* |
| v12 | v11 with a 4 µm ld nfet | 10 to 9 | 12.7 ps, the heavier mid shortened ld1's low time | v12_ss_10_9 |
| v13 | v11 with 9 µm clock gate nfets and a 7 µm ld1 pfet | 10 to 9 | -16.4 ps, en2 late again | v13_ss_10_9 |
| v14 | v11 with a 3 µm clock pfet in the flops | 10 to 9 | 49.0 ps | v14_ss_10_9 |
| v15 | v11 with the sample on ld_a8 | 10 to 9 | 53.1 ps | v15_ss_10_9 |
| v16 | v15 with ld1 at 1/7 µm | 10 to 9 | 54.1 ps, en2 only 42 ps ahead of ld1 | v16_ss_10_9 |
| v17 | v15 with mux B's flops and gate as before (committed) | 10 to 9 | 56.6 ps | v17_ss_10_9 |

v13 shows how narrow the committed block's sampling was. A 20 ps later ld1 fall put the strobe's rise
81 ps ahead of it, the sample was caught late, and en2 took 451 ps from ld1's fall. With the sample on
ld_a8 the same strobe is simply taken one ld1 edge later.

At ff the worst early step, code 1 to 0, keeps 100.3 ps (v17_ff_1_0, against 103.0 ps for the committed
block), since mux B's path did not change.

## Results on the line and interpolator bench

The committed block at ss (`signoff sim signoff/maadll.toml fine --corner ss --samples 0 --out
build/landlate/ss`, schematic), against the clean-clone CI run on 81a70e4. That run also ran the short
form at ss and -40 °C (build/landlate/ss/spec/fine/ss_temp_-40), which walks up at 640 MHz only, so its
landing figures below are read from that walk's waveforms with the bench's rule.

| figure | limit | CI run, ss | this block, ss | CI run, ss -40 °C | this block, ss -40 °C |
|---|---|---|---|---|---|
| land_margin_early_ps | at least 50 | 379.4 | 293.1 | 437.3 (read) | 286.1 (read) |
| land_margin_late_ps | at least 50 | -114.0 | 55.3 | 80.0 (read) | 194.6 (read) |
| land_margin_early_half_ps | at least 50 | 627.1 | 586.8 | | |
| land_margin_late_half_ps | at least 50 | 84.7 | 142.4 | | |
| runt pulses, both modes | 0 | 0 / 0 | 0 / 0 | 0 | 0 |
| unloaded steps, both modes | 0 | 0 / 0 | 0 / 0 | | |
| dnl / inl, 640 MHz (LSB) | 0.5 / 0.8 | 0.111 / 0.069 | 0.096 / 0.067 | 0.090 / 0.138 | 0.098 / 0.157 |
| dnl / inl, 320 MHz (LSB) | 0.5 / 0.8 | 0.072 / 0.062 | 0.070 / 0.063 | | |
| duty, 640 / 320 MHz (%) | 45 to 55 | 49.47 / 49.66 | 49.47 / 49.61 | 48.70 | 48.70 |
| mux_rail_gap_pct, 640 / 320 MHz | at most 10 | 7.94 / 0 | 7.94 / 0 | 11.48 | 11.36 |
| fine_lock_hold (ps) | at most 1 | 2.31 | 2.59 | | |
| step_convergence (ps) | at most 1 | 8.21 | 8.39 | | |

At tt the 640 MHz walks of `signoff sim signoff/maadll.toml fine --corner tt --samples 0 --out
build/landlate/tt` give 172.4 ps early and 185.1 ps late, read from their waveforms with the bench's rule,
against 199.8 and 148.4 ps in the CI run (the same reading of the CI run's walks gives the bench's own
figures). The ff corner was not run on the bench. In the private deck at ff the worst B step keeps 100.3 ps
of early margin, but mux A's up steps, which now load through the faster flops, were not read there.

The worst late step at ss is now code 6 to 5 (55.3 ps), and every A down step lands within 55.3 to 91.6 ps
of T/2. The mux rail gap at ss -40 °C was already over 10% in the CI run, and fine_lock_hold and
step_convergence stay as they were, on the pending list.

## Power

The supply of tap_mux alone at tt, from the private deck holding code 0, is given per period away from the
loads, per load event, and as the mean with a load every 16 periods as at 640 MHz in the product.

| version | away from loads | one load | mean, load every 16 periods | run |
|---|---|---|---|---|
| v0, committed | 301.6 µW | 547 fC | 340.9 µW | v0_tt_pw |
| v3, all flops faster | 306.9 µW | 691 fC | 356.7 µW | v3_tt_pw |
| v4, and 7 µm gates | 317.4 µW | 709 fC | 368.4 µW | v4_tt_pw |
| v15 | 323.7 µW | 737 fC | 376.8 µW | v15_tt_pw |
| v17 | 318.4 µW | 647 fC | 365.0 µW | v17_tt_0_0 |

The faster flops cost energy on every load and the wider gate and ld1 nfet cost some on every period. v17
still takes 24 µW more than the committed block.

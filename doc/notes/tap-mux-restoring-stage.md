# tap_mux: restoring stages and the falling-edge pair

Each mux now drives a node of its own (mux_a, mux_b, mux_a8, mux_b8) that carries only the pass-gate
junctions, a 1 fF wire estimate and the first gate of a restoring stage. The stage restores the edge in two
inverters, so out_a still rises with the selected tap. The first inverter (mid) feeds two second inverters
side by side: one drives the port (out_a), which carries the interpolator input, and one drives ld_a, which
carries the loading path's first stage (XMe1). The three other stages have the same ld inverter on mid, so every mid
sees the same gates, but their ld nodes are left unloaded.

We split the loading branch from the output because the extra stages cost landing time at ss. With one
chain (mux_a to mid to out_a to XMe1) the late landing margin at ss fell from 43.1 ps to -33 ps (first run
below). The split lets mid and ld be skewed for an early fall of ld, while out is skewed back the other
way to keep the tap's duty. The split did not mend the landing either, as the results show.

| stage | nfet (µm) | pfet (µm) | load |
|---|---|---|---|
| mid, on the pass-gate node | 0.42 | 3.5 | two inverters and 1 fF |
| ld, loading branch | 3 | 0.84 | XMe1 or its copy (7 µm of gate) and 1 fF |
| out, port | 0.42 | 4 | one interpolator input and the wire |

## The falling-edge pair

clk_fine will rise on code c's edge and fall on code c+8's edge, half a period later. Since
c + 8 = 2(k + 4) + h, the pair A8 and B8 needs no flops of its own. A8 sits on the a copies and its gate on
tap j takes A's enable for tap (j - 4) mod 8. B8 sits on the b copies and its gate on tap j takes B's
enable for the tap four away, wrapped into 1 to 8.

| tap j | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| A8 gate | na4 | na5 | na6 | na7 | na0 | na1 | na2 | na3 | off |
| B8 gate | off | nb5 | nb6 | nb7 | nb8 | nb1 | nb2 | nb3 | nb4 |

Each tap buffer a and b now carries two pass gates, one of which may be on. Tap 8a and tap 0b get a second
always-off gate, so every tap copy sees the same load. Each flop output now drives two pass-gate gates, so
its output inverters are 1.26/3 µm instead of 0.84/2 µm. A and B change select while both of their
candidate taps are low, and at that moment the taps four later are both high, so the change is clean for
A8 and B8 as well.

| port | direction | function |
|---|---|---|
| out_a, out_b | out | restored outputs of mux A and mux B, same polarity as the taps |
| out_a8, out_b8 | out | restored outputs of mux A8 and mux B8, four taps after out_a and out_b |

The new ports follow out_b in the port list (..., out_a out_b out_a8 out_b8 vdd vss).

## Results

All runs are on the schematic with the line and interpolator bench (`signoff sim signoff/maadll.toml fine
--samples 0`), with a second interpolator on out_a8 and out_b8 as a stand-in load (fine8 into 5 fF). The
first run used one chain from mux_a to out_a (mid 0.42/1.68 µm, out 2/4 µm) with the loading path on out_a.
The second run is the committed block.

| figure | limit | before (CI run on 7c2337c), ss | one chain, ss (build/tapmux/ss) | committed, ss (build/tapmux/r2/ss) |
|---|---|---|---|---|
| runt_pulses, 640 MHz | 0 | 9 | 0 | 0 |
| runt_half_pulses | 0 | | 0 | 0 |
| land_margin_early_ps | at least 50 | 289 | 362.2 | 386.2 |
| land_margin_late_ps | at least 50 | 43.1 | -33.0 | -111.1 |
| land_margin_early_half_ps | at least 50 | 643 | 664.8 | 633.3 |
| land_margin_late_half_ps | at least 50 | 55.7 | 22.8 | 55.9 |
| dnl / inl, 640 MHz (LSB) | 0.5 / 0.8 | 0.160 / 0.212 | 0.270 / 0.244 | 0.287 / 0.287 |
| dnl / inl, 320 MHz (LSB) | | | 0.432 / 0.432 | 0.414 / 0.407 |
| duty, 640 MHz (%) | 45 to 55 | 48.81 to 52.20 | 43.63 to 45.23 | 45.69 to 47.51 |
| mix_rail_gap_pct, both modes | at most 10 | | 0 | 0 |
| walk_unloaded, both modes | 0 | | 0 | 0 |
| fine_lock_hold_half (ps) | at most 1 | 1.06 | 2.13 | 0.91 |
| cpu_s / wall_s | | | 1843 / 1401 | 1566 / 1816 |

The committed block's ss run and its ff run (build/tapmux/r2/ff) went side by side with one ngspice
process each (MAADLL_WORKERS=1), so the ss wall time is not comparable with the first run's, which used
two. At ff the committed block gives 0 runt pulses in both modes, land margins of 100.5 / 246.4 ps early /
late at 640 MHz and 226.7 / 494.8 ps at 320 MHz, DNL 0.387 and INL 0.373 LSB at 640 MHz, DNL 0.505 and
INL 0.515 LSB at 320 MHz, duty from 47.14%, mix_rail_gap 0 and no unloaded step (cpu_s 2987, wall_s
3238). mux_a and mux_b reach within 1.1% of each rail before every edge in its 640 MHz walks.

At ss the codes now alternate long and short, about 121 and 75 ps at 640 MHz and 270 and 130 ps at
320 MHz. The h = 1 codes land late because out_a and out_b now have sharp edges, and the interpolator's
two shorted inverters only find a midpoint on slow inputs. This is the interpolator's slope stage of the
architecture, not something the mux can fix, and DNL at 320 MHz (0.41 LSB) has little room left.

We read the pass-gate nodes in the ss walks of the committed block, taking each node's extreme in the
half period before each of its edges. On the up walk mux_a and mux_b reach within 4.8% of ground and 9.1%
of vdd. On the down walk (walk15_15_down) mux_a stops 12.1% short of vdd and mux_b 11.6% short of
ground, so the 10% rule is missed there by about 2%. fine8 rises 763 ps after fine (median over the down
walk, 740 to 785 ps) against T/2 = 781 ps, and at ff 768 ps (761 to 794 ps over both 640 MHz walks).
fine drives the output driver and fine8 only 5 fF, which accounts for part of that. fine8's high pulse
drops to 0.37 T after the down steps (11 pulses under 0.4 T at ss and 8 at ff on the down walk). Only
fine8's rise is meant to be used, but the stage that makes the fall from it must not see those pulses as
extra edges.

The supply power of tap_mux at tt, from a private deck with the code held at 0 and no loads, went from
57 µW to 381 µW, about 325 µW more (build/tapmux/priv/pw_old_tt and pw_new_tt, average over 2.7 periods).
Most of it is the four restoring stages, whose first inverter sees the slow pass-gate edge and draws
crowbar current, and the copies of XMe1 that the three unused ld branches first carried. Those copies were
taken out afterwards, and the loop bench at tt then read tap_mux at 0.35 mW against 0.43 mW with them. The
tap buffers took 66 µW more in the same runs.

## Attempts

The private deck (build/tapmux/priv/gen.py) drives every tap copy through a line tap buffer
(0.84/0.42 µm) from a 250 ps ramp, holds code 0, and reads the time from tap 0a's fall to ld1's rise at
ss. The committed block before this change gives 275 ps there with a clk_fine duty of 44.1%.

| version (mid n/p, then out n/p, then ld n/p, in µm) | tap fall to ld1 rise | ld1 low | duty of fine |
|---|---|---|---|
| before this change | 275 ps | 556 ps | 44.1% |
| one chain, 0.42/0.84 then 1/2 | 363 ps | 666 ps | 45.1% |
| one chain, 0.42/1.68 then 2/4 (first bench run) | 327 ps | 591 ps | 39.5% |
| one chain, 0.65/2 then 2/4 | 322 ps | 642 ps | 43.0% |
| split, 0.42/2.5, out 0.5/3, ld 2/1 | 293 ps | 431 ps | 42.2% |
| split, 0.42/3.5, out 0.42/4, ld 3/0.84 (committed) | 286 ps | 322 ps | 41.6% |
| split, 0.42/1.68, out 1/3, ld 3/3 | 345 ps | 521 ps | 39.5% |

Every version that brings ld1's rise earlier also shortens its low time, since both come from the same
skew, and none of them reaches the 275 ps of the block before this change.

Smaller pass gates (0.42/0.84 µm) did not speed the mux node, since the tap buffer's own drive sets most
of it (108 and 112 ps from tap to mux node at ss).

## Open points

The late landing margin at 640 MHz misses at ss. The split branch gives an earlier ld1 rise than the one
chain in the private deck, but the bench's late margin got worse (-111.1 ps against -33 ps). The skew that
makes ld1 rise early also makes it fall late, and ld1 is then low for only 322 ps at ss, against 556 ps
before this change (table above). The enable latch and en2 settle while ld1 is low, so the clock gate
waits for en2 and the load lands late. A repair needs a path from ld1's fall to en2 that fits in about
300 ps at ss, or a loading edge whose early rise does not shorten ld1's low time. The restoring stage
itself costs two gate delays that the old slow node did not have, so the landing window must also be
checked again at ff once ss is mended.

Not run: the committed block at tt and at ss -40 °C. The maadll_core deck and the line benches that
load the muxes with one off pass gate per tap copy still have the old port list and load.

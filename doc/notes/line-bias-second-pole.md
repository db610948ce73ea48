# Line bias: a second pole under the loop

## What failed

In the transistor loop at tt the error held at -96 ps for about five cycles after the pump started, then
overshot by 17 ps (18% of the step) and wandered by ±5 ps for about 40 cycles. At ss it overshot to
+22.5 ps before settling at +15 ps. A first-order loop with α = 0.12 does not overshoot, so something
between vctrl and the line delay was lagging.

The bias step bench (benches/bias_step.sp, described in line-bias-step-bench.md) puts a 20 mV step on
vctrl with the line running at 640 MHz in band 0 and reads the equivalent time constant of the line
delay. On the old line_bias it read 8.4 ns at tt, 10.7 ns at ss and 6.5 ns at ff. A pole five times
above a 40 MHz loop needs 0.8 ns.

## Cause

The delay reaches vctrl through three nodes in series. vctrl moves node x (the gates of XMs and its two
copies), XMcn feeds the vbn diode that drives every cell foot, and XMcp copies vbn into the vbp diode
that drives every head. The delay follows the mean of the foot and head currents, so the head path
counts half and it carries all three nodes.

| time constant at tt (ns) | node x | foot current (vbn) | head current (vbp) | line delay |
|---|---|---|---|---|
| old line_bias | 4.6 | 6.5 | 10.4 | 8.4 |
| new line_bias | 0.56 | 3.25 | 7.2 | 5.2 |

Node x was the largest single part. The flipped follower can only move x with the error current that
the vctrl step forces through XR, so x settles no faster than its capacitance over the gm of XMs. With
three 20 µm × 1 µm devices on x that came to about 4.6 ns, and more follower current would only have
removed a factor of about 2.6 on top of that floor. XMf also kicked x the wrong way first, through its
gate-drain overlap and its drain junction, by most of x's final step.

## Fix

- XMs, XMcn and XMcq are now 30 µm × 0.35 µm. Short copies only match at equal Vds (the slope note
  found 1.5:1 across the window at L = 0.5 µm without them), so each has a cascode on a new node casc.
  casc comes from the floor's divider at 0.44 vdd, which holds all three drains about 0.4 V below vdd.
- XMf is 16 µm instead of 32 µm, which halves the kick into x. Its higher Vgs also cancels most of the
  V0 shift that the better-matched copies brought.

x now settles in 0.56 ns at tt and the delay in 5.2 ns. The short devices need less Vsg, so x also
sits higher and XMf keeps 0.36 V of headroom at ss and 1.3 V, where it had 0.07 V.

## What is left

The rest is the two mirror diodes. XMdn and XMdp are 1/7 of a foot and a head, run at Ib and drive
the gates of nine cells, the end load and the mux copies. Each adds a lag of about its load over its
gm. At tt the gm is 121 µS and 87 µS and the lags are about 2 ns and 3.9 ns, which puts roughly
0.25 pF on vbn and 0.35 pF on vbp, almost all of it in dll_line. A diode only gets faster if it and
the copy feeding it run at a larger current with the same density.

| change at tt, on top of the fix | line_bias power at vctrl 0.9 V (µW) | τ of the delay (ns) |
|---|---|---|
| none | 170 | 5.2 |
| vbp diode and XMcp doubled | 202 | 4.2 |
| vbp diode and XMcp four times | 266 | 3.7 |
| vbn diode, XMcn and the floor doubled | 224 | 4.7 |

These trials ran the same deck in ngspice with the changed line_bias, and the power is from a DC run
of line_bias alone. None of them is in the netlist. The vbn diode needs the floor doubled with it, or the floor current in the feet halves. Reaching
0.8 ns would take both diodes at roughly 20 times Ib, more than 1 mW at tt against 4 mW for the whole
IP, or smaller heads and feet in the line. We kept the power where it was, so the loop model has to
carry the pole in the table below.

## Results

| corner | τ of the delay before (ns) | τ of the delay after (ns) | τ of the cell current after (ns) |
|---|---|---|---|
| tt | 8.43 | 5.22 | 5.02 |
| ss | 10.70 | 6.68 | 6.11 |
| ff | 6.49 | 4.05 | 4.01 |

The "after" figures are `signoff sim signoff/maadll.toml bias_step --corner tt` (and ss, ff). The
"before" figures are the same deck, run the same way in ngspice with the old line_bias in place.

The line bench (`signoff sim signoff/maadll.toml line --corner tt`, and ss) on the new line_bias
gives the following. The old figures are the datasheet's.

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| range_640 (MHz) | 1006 | 997 | 884 | 878 |
| range_320 (MHz) | 78.4 | 72.9 | 104.4 | 97.9 |
| band_overlap (%) | 98.0 | 98.2 | 95.3 | 95.6 |
| alpha_lock640 | 0.120 | 0.118 | 0.082 | 0.081 |
| alpha_lock320 | 0.282 | 0.278 | 0.200 | 0.197 |
| Ib at 0.5 / 0.7 / 0.9 / 1.1 / 1.3 V (µA) | 3.9 / 11.7 / 19.7 / 27.8 / 36.0 | 3.5 / 11.5 / 19.4 / 27.4 / 35.4 | 4.7 / 11.5 / 18.3 / 25.3 / 32.1 | 4.3 / 11.1 / 18.0 / 24.7 / 31.5 |
| line_bias power at the 640 MHz lock point (µW) | 181 | 179 | | 155 |

The slope from 0.7 to 1.3 V drops by 1.5% at tt and 1.4% at ss, and V0 moves up by about 10 mV. The
pump copy is still 1:1 and the floor still puts the same current into the foot below the window (83 µA
in a foot copy at vctrl = 0 and tt). At ff, in a DC sweep of line_bias alone, Ib reads 2.0 / 11.5 /
21.1 / 30.6 / 40.2 µA against 2.4 / 11.6 / 21.1 / 30.8 / 40.7 µA before.

Note that short copies match worse. With the kit's mismatch for pfet_01v8_lvt (10.9 mV·µm) on
10.5 µm² and gm/I of 13 /V, the XMs to XMcq ratio has a σ of about 6%, against about 3% for the old
20 µm × 1 µm pair, and α moves with it. No mismatch run has been made. The loop and loop_gap benches
have not been rerun on the new line_bias.

# Edge combiner and symmetric output driver

The fine clock now takes both of its edges from locked edges. A second mux pair and interpolator give code c+8's edge, half a period after code c's, and edge_combiner makes the fine clock rise on the rising edge of its input rise (code c's interpolator output) and fall on the rising edge of its input fall (code c+8's). Its output clocks the coarse retimer and drives output_driver, which drives clk_fine into 50 fF. The falling edge used to come through the line's other devices, which the loop never sees, and mismatch alone moved the duty by up to 7.5% (design review, R42).

| port | direction | meaning |
|---|---|---|
| rise | in | code c's interpolator output, its rising edge sets out |
| fall | in | code c+8's interpolator output, its rising edge resets out |
| out | out | combined fine clock, to the coarse retimer and output_driver |
| vdd, vss | supply | |

## Operation

Each input has its own rising-edge detector, and the two are the same cell. Their loads are close, the 5 µm set pfet on one and the reset inverter (3.4 µm of gate) on the other. The detector is a NAND of the input and its complement delayed by five minimum inverters, so pulse_b goes low on the input's rise and comes back high once the chain catches up. The falling edge of an input does nothing, so the duty of rise and fall themselves does not matter. set_b drives a pfet that pulls out high. reset_b goes through one inverter and drives an nfet that pulls out low. A weak keeper (an inverter and a 0.3 µm long feedback inverter) holds out between pulses.

Because both inputs arrive as rising edges, out's fall passes one more stage than its rise. No static CMOS arrangement avoids this, since a rising input reaches a rising output through an even number of inversions and a falling output through an odd number. We make up the extra stage with a strong reset inverter (3 µm pfet) and reset nfet (2.7 µm) and keep XMp_set (5 µm) at about twice the nfet. The obvious alternative, a weak set pfet, delays the rise just as well at tt, but it gives out a slow rising edge, and the driver's delay follows that slope. With a 3 µm set pfet the duty moved from 48.8% at ss −40 °C to 50.3% at ff 85 °C 1.71 V.

The pulse is about 190 to 200 ps at ff and 400 ps at ss −40 °C, against at least 684 ps between the two inputs' rising edges after a one-step code change at 640 MHz. Every pulse overwrites the latch, so it comes up right on the first rising edge of either input. Runs started with out at 0, vdd/2 and vdd gave the same clk_fine edges as the steady run from the second period on, at every corner and both rates.

output_driver is now symmetric. Its old skew toward the high time (27 ps at tt) made up for out_a being high only 45% of the period (note "Output driver: clk_fine duty below 47.5% at tt"). The fall no longer comes from out_a, so the skew would now be an error of its own. The two stages are 1/2.4 µm and 3.3/8.4 µm, sized for equal rise and fall delay from a sharp input. The load on out is about the same as the old driver's load on fine (3.4 against 3.25 µm of gate).

## Results

The figures come from a private block testbench with the kit's models (`.lib` tt, ss or ff), trap integration and a 20 ps step ceiling. rise and fall each come from a pulse source through 100 Ω and two small inverters (0.42/1 µm, then 0.84/2 µm like the interpolator's output stage), with fall T/2 after rise. out carries 3 fF of wire and the retimer's first two clock inverters, and clk_fine carries 50 fF. Duty and delays are read at vdd/2 over 16 periods after 6 periods of settling, and rise and fall times from 10 to 90%. Power is the mean supply power of each block over the same 16 periods.

| corner | duty, 640 MHz | duty, 320 MHz | rise to clk_fine rising (ps) | fall to clk_fine falling (ps) | difference (ps) | clk_fine rise / fall time (ps) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 50.15% | 50.03% | 204.0 | 206.3 | 2.4 | 89.0 / 76.2 |
| ss, 1.71 V, 85 °C | 49.89% | 49.95% | 267.1 | 265.5 | −1.7 | 107.0 / 94.9 |
| ff, 1.89 V, −40 °C | 50.32% | 50.19% | 157.5 | 162.6 | 5.0 | 75.3 / 62.8 |
| ss, 1.71 V, −40 °C | 49.78% | 49.85% | 257.7 | 254.2 | −3.5 | 108.0 / 81.8 |
| ff, 1.71 V, 85 °C | 50.49% | 50.24% | 194.7 | 202.3 | 7.6 | 88.1 / 77.4 |

Delays and times are at 640 MHz. The duty must stay within 50 ± 1% with the inputs exactly T/2 apart. The duty of rise and fall themselves hardly matters: with both inputs high for 35% or 65% of the period in place of 50%, clk_fine's duty moves by 0.08% at most at tt and at ss −40 °C. A one-step move of either input (97.7 ps at 640 MHz, 195.3 ps at 320 MHz, earlier or later) gives a shortest high or low pulse of 0.431 T or more at every corner and both rates, against a floor of 0.4 T.

At tt and 640 MHz the combiner draws 146 µW and the fine driver 163 µW (157 µW with the old driver). The clk_coarse driver adds 13 µW at 40 MHz, so both drivers stay within their 0.3 mW budget. The combiner is about three times the 0.05 mW it was given. About 13 µW of it is the driver's and retimer's input gates, which the interpolator used to drive, and the rest is the two delay chains, the 5 µm set pfet's gate and the out node. A smaller set pfet saves power but brings back the slow rise.

For clk_coarse, a 40 MHz square from a retimer-like inverter (1/2 µm) into the driver:

| corner | duty, new / old driver | rise delay, new / old (ps) | fall delay, new / old (ps) | rise / fall time, new (ps) |
|---|---|---|---|---|
| tt | 50.00 / 50.10% | 123.1 / 112.1 | 122.6 / 134.7 | 89.3 / 75.7 |
| ss −40 °C | 50.00 / 50.11% | 155.5 / 142.2 | 153.5 / 167.1 | 109.2 / 82.2 |
| ff −40 °C | 50.03 / 50.10% | 97.7 / 89.2 | 101.4 / 111.2 | 74.6 / 63.8 |

The coarse edge is about 11 ps later than before and the fall about 12 ps earlier, which is negligible at 40 MHz.

## Sizing attempts

| attempt | change | result |
|---|---|---|
| 1 | five-inverter chain, 2 µm set pfet, keeper 1 µm long | out reached 1.46 V by the end of the set pulse and crept up on the keeper, duty 47.4% at tt, 181 µW |
| 2 | detectors also armed by the latch state, to end each pulse when out flips | the pulse ended as soon as the keeper's inverter tripped, out stopped at 1.27 V, duty 43.4% at tt |
| 3 | three-inverter chain, 3 µm set pfet | 48.97 to 50.42% over the corners, out short of the rail at ff 85 °C 1.71 V |
| 4 | as 3 with a 0.15 µm keeper | 39.2% at ff 85 °C 1.71 V, the pulse ended with out near 1 V |
| 5 | five-inverter chain, keeper 0.3 µm long | 48.79% (ss −40 °C) to 50.27% |
| 6 | set pfet 4 µm, reset inverter 3 µm | 50.05% (ss −40 °C) to 50.93% (ss 85 °C) at 640 MHz |
| 7 | as 6 with the edge NAND's nfets at 1.5 µm | 50.21 to 51.29%, a wider spread, so dropped |
| 8 | reset nfet 2 then 2.4 µm, driver second nfet 3.3 µm | 49.40 to 50.34% at tt, ss −40 °C and ff 85 °C 1.71 V |
| 9 (kept) | set pfet 5 µm, reset nfet 2.7 µm | 49.78 to 50.49% at 640 MHz, 49.85 to 50.24% at 320 MHz |

Attempts 1 and 2 ran at tt alone, and attempts 6 to 8 at three to five of the corners. Up to the first run of attempt 8 the old driver, kept for comparison, hung on the measured out node. It added 3.25 µm of gate and moved the duty at tt by 0.2% (50.24% with it, 50.44% without), so the kept sizes were measured with it on a copy of its own.

## Mismatch

Ten mismatch seeds of the same testbench at tt and 640 MHz (`.lib` tt_mm, seeds 1 to 10) give a difference between the fall and rise delays of −10.3 to 11.5 ps from the inputs to clk_fine (mean 1.4 ps, σ 6.4 ps). That is 49.34 to 50.73% of duty, or 48.86 to 51.32% as mean ± 3σ. From the inputs to out alone it is −3.4 to 6.2 ps (σ 3.2 ps), so the driver's own devices carry most of the spread. The testbench's input inverters get mismatch as well, which is why the delays are read from rise and fall rather than from the sources.

## Not covered yet

No figure here includes the second mux pair and interpolator, or the real fall input from code c+8. Those come from the line and interpolator bench once the core carries the second path, where duty_mismatch and the duty at ss −40 °C should be read again. The retimer now takes its clock about 90 ps later at tt than from the interpolator output, so its landing window should be checked in the coarse bench.

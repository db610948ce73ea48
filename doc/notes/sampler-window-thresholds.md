# vctrl window thresholds moved with the supply

The window comparators took their references from a plain vdd divider (ref_low at 0.28 vdd, ref_high at 0.71 vdd). The old sampler bench read vlow at 0.47 V at ss (1.71 V) and vhigh at 1.34 V at ff (1.89 V), both outside the pump window of 0.5 to 1.3 V. An input at 0.9 times the lowest frequency locks near 0.48 V at ss, so vlow stayed low and the status would read locked instead of cal_failed. The ±5% supply alone moves a divider tap by ±5%, so no pair of ratios leaves useful margin at both ends of the window.

## Fix

The references now come from a small bandgap inside phase_sampler (phase_sampler_reference). Its output sits at about 1.21 V and feeds the vhigh comparator directly, and a resistor string taps ref_low at about 0.55 V. Both depend only on the diode voltages and resistor ratios, so the supply and the kit's resistor corner drop out. The comparators themselves are unchanged.

| part | choice | reason |
|---|---|---|
| diodes | one kit PNP against eight | 56 mV difference at 27 °C |
| branches | 0.5 µA each, 0.69 µm wide resistors | branch mismatch reaches the output about twelve times |
| amplifier inputs | taps a quarter of the way up each branch | at va and vb (0.62 V hot) the lvt pair's tail runs out of headroom |
| start-up | detector on tap_a pulls the output gate down until tap_a passes about 0.4 V | the loop has a state with no current and one where the amplifier is starved |
| compensation | 0.8 pF MIM on the output gate, to vdd | keeps the dominant pole well below the amplifier's mirror pole and the pole at the taps |

The amplifier tap matters. In a first version with the amplifier on the diode nodes, the DC solution at tt 85 °C and ff -40 °C settled with both nodes near 0.28 V and the tail cut off, a second stable state that the first start-up circuit did not leave. On the taps the tail sits at 0.38 V or more at every corner and temperature.

The reference draws about 2.6 µA and replaces the 2.5 µA divider, so the sampler power is unchanged within a few µW (109 µW at ss 85 °C and 132 µW at ff -40 °C, against 109 and 132 µW before).

## Results

From the sampler bench on the schematic, `signoff sim signoff/maadll.toml sampler --corner C --at temp=-40,85`. The case checks still read no wrong output, and the window edges agree with the old bench's figures within its 20 ps steps (the ss early edge was already 130 ps).

| corner | temp (°C) | vlow_v (V) | vhigh_v (V) | errors | late / early window (ps) | power (µW) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.551 | 1.214 | 0 | 86 / 86 | 117 |
| tt | 85 | 0.549 | 1.210 | 0 | 79 / 86 | 123 |
| ss | -40 | 0.550 | 1.211 | 0 | 109 / 124 | 104 |
| ss | 85 | 0.548 | 1.207 | 0 | 94 / 139 | 109 |
| ff | -40 | 0.552 | 1.216 | 0 | 71 / 56 | 132 |
| ff | 85 | 0.551 | 1.213 | 0 | 71 / 56 | 145 |

We also ran the reference alone in a small deck of its own, at the three corners, at -40, 27 and 85 °C and at 1.71 and 1.89 V. It kept ref_high between 1.206 and 1.217 V and ref_low between 0.548 and 0.554 V. After a supply ramp of 10 ns or 2 µs it was within 1% of its final value at most 2.5 µs after the supply was up, and a 0.2 µA load step on ref_high recovered with at most 9 mV of overshoot.

## Caveats

Mismatch is now the larger spread. In 60 seeds of the kit's mismatch models at tt (the reference alone, no comparator offset) ref_high had a standard deviation of 30 mV and ref_low 14 mV. The worst seeds gave 1.318 V and 0.521 V, so about one part in 60 would have vhigh above 1.3 V. This is an estimate from one short run, and no mismatch row covers it. A trim of the branch ratio would be the next step if the logic needs a tighter window.

The bandgap sits below bias_init's preset at tt (1.227 V) and ff (1.289 V), so vhigh reads 1 while the preset is held. That is harmless because the lock count only runs with the pump on, and the loop pulls vctrl down to its lock point (0.92 to 0.97 V) first.

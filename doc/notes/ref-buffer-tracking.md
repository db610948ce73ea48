# Tap spacing and the lag the line wants from ref_buffer

## What we saw

At ss, 1.71 V and −40 °C the line bench gave tap spacings of 209.9, 180.0, 204.0, 185.1, 197.6, 188.6, 198.5 and 192.4 ps, so tap_spacing was 29.9 ps on the rising edge and 40.8 ps on the falling edge against 8 ps. ref_buffer made ref_n through a pass gate standing in for an inverter, and ref_p rose 19.1 ps after ref_n fell. The first guess was that this skew started the alternation and that ref_p and ref_n should simply be aligned.

## Cause

Aligning them makes it worse. We drove the replica cell from two ideal ramps in a private deck (ref_buffer left out, line_bias and dll_line as in the line bench, vctrl near the 640 MHz lock point in band 0) and swept the delay of the rising input against the falling one (the lag).

| corner | input edges (20 to 80%) | lag (ps) | rise spacing difference (ps) | fall spacing difference (ps) |
|---|---|---|---|---|
| ss −40 °C | 48 ps both | 0 | 53.3 | 46.0 |
| ss −40 °C | 48 ps both | 40 | 12.3 | 14.5 |
| ss −40 °C | 210 ps rise, 132 ps fall | 54 | 10.6 | 6.1 |
| tt | 48 ps both | 0 | 11.2 | 19.1 |
| tt | 48 ps both | 12 | 5.3 | 8.7 |

Inside the line each cell pulls up more slowly than it pulls down, so a rising output crosses vdd/2 after its partner's falling output. At cell 4 we read about 20 ps at tt, 12 ps at ss, 24 ps at ff, 52 ps at ss −40 °C and about −6 ps at ff, 85 °C and 1.71 V, where the rising output is slightly ahead. A reference with no lag forces the first cells to build it. The weak cross-coupled pairs take most of the line to do that, and the taps alternate because they come from the two chains in turn. Note that the old pass gate path happened to give ref_p's rising edge about the right lag at tt, which is why tt passed, while its falling edge had almost none.

The lag must therefore follow the cells. In inverters it does not. Inverter output stages that we sized to give about 47 ps at ss −40 °C gave 31 to 33 ps at tt (about 1.5 times less), whatever the pull-up was made of, while the line wants 3 to 4 times less.

## Fix

ref_buffer ends in a starved stage that is a copy of a line cell without band loads, with its heads and feet on vbn and vbp, so its lag follows the line over corner, supply, temperature and vctrl. The port list gains vbn and vbp (clk_in, vbn, vbp, ref_p, ref_n, vdd, vss).

Ahead of the stage, two inverters split clk_in. mid_p is driven from the second one (s2), and mid_n from the first one through an always-on pass gate that stands in for the missing inverter. The drivers are plain inverters of 1 µm and 0.5 µm, except that XMn4 is 0.55 µm. Nothing pulls mid_p and mid_n together, and they cross within 8 ps of each other at every corner, so the stage sets the lag by itself.

## The miss at ss, 85 °C

The first version missed tap_spacing at ss (10.8 ps). Its drivers had weak pull-downs and, on their own, were 35 to 48 ps apart. A cross-coupled pair on mid_p and mid_n pulled them back together, but what it left over was set by a ratioed fight between the pair and the drivers, and that changes with the corner. We probed mid_p and mid_n in a private deck (ref_buffer, line_bias and dll_line as in the line bench, vctrl near the 640 MHz lock point, band 0, and band 2 at ff, 85 °C and 1.71 V where the line locks there).

| corner | mid_p falling after mid_n rising (ps) | ref_p rising after ref_n falling (ps) | stage alone (ps) |
|---|---|---|---|
| tt | −1.2 | 13.8 | 15.0 |
| ss | 10.5 | 16.8 | 6.3 |
| ss −40 °C | −9.2 | 52.4 | 61.6 |
| ff | −10.1 | 9.6 | 19.7 |
| ff, 85 °C, 1.71 V | −0.6 | −6.2 | −5.6 |

The stage itself tracks the line. At ss its own share is only 6 ps, but the drivers put 10.5 ps in front of it. Ideal ramps in place of ref_buffer, with the stage's edges at ss (160 ps rising and 130 ps falling, 20 to 80%), show that ss wants about 12 ps (the 6 ps point had only two cycles to read).

| lag at ss (ps) | 0 | 6 | 12 | 18 |
|---|---|---|---|---|
| rise spacing difference (ps) | 11.5 | 7.1 | 4.5 | 8.2 |

The ramps had the stage's own edges and met the row at 12 ps, so the edge rate into the replica cell is not the cause. Neither is the band load at ss, where the line locks in band 0. Putting a cell's band capacitors and switches on the stage brought ff, 85 °C and 1.71 V from 7.1 to 5.1 ps, but took ss −40 °C from 3.8 to 10.5 ps, because the switched-off loads still slow the stage's pull-up. We left them out.

## Attempts

The second round is listed below as the rising spacing difference in ps from the private deck. Each row has its run folders under build/refbuf2/private (name_corner). Note that XMn4 moves mainly the rising ref skew, and XMn3 and XMp4 mainly the falling one.

| attempt | name | ss | tt | ss −40 °C | ff | ff, 85 °C, 1.71 V |
|---|---|---|---|---|---|---|
| first version | base | 10.5 | 4.2 | 6.0 | 4.9 | 4.6 |
| XMn4 at 0.9 µm | e9 | 5.2 | 3.6 | 2.5 | 5.8 | 6.4 |
| XMn4 at 0.75 µm | e75 | 7.0 | | | | 5.6 |
| XMn3 at 0.6 µm, XMn4 at 0.9 µm (falling diff 20.5) | d6 | 4.4 | | | | |
| mid pair removed, drivers unchanged | x0 | 38.9 | 24.6 | 39.0 | 15.7 | 20.8 |
| pass gate, plain drivers, no mid pair | t2 | 4.8 | 4.5 | 8.2 | 5.2 | 5.5 |
| same, XMn4 at 0.6 µm | t3 | 4.3 | 3.9 | 3.8 | 6.1 | 7.1 |
| same, stage at 1.2 times a cell's current | t4 | 5.2 | | 3.8 | | 7.0 |
| t3 with a cell's band loads on the stage | t5 | | | 10.5 | | 5.1 |
| t2 with XMn4 at 0.55 µm, as built | u1 | 4.5 | 4.2 | 5.8 | 5.6 | 6.0 |
| same, XMp4 at 1.2 µm | u2 | 4.8 | 4.9 | 8.8 | 4.1 | 4.4 |

The first round is below in the same units. Its first row is the line bench and the others are the private deck (the second row on the kit's plain ss section, without the high resistor and capacitor corner). "Drivers with weak pull-downs" is the first version above.

| attempt | ss −40 °C | tt | ff | ff, 85 °C, 1.71 V |
|---|---|---|---|---|
| pass gate only, as it was | 29.9 | 5.7 | | |
| two inverter ranks with cross-coupled pairs, paths matched to 2 ps | 39.6 | | | |
| same, output pull-up halved | 4.8 | 19.5 | | |
| same, stacked or high-Vt pull-up | 3.9 to 32 | 21.6 to 36.9 | | |
| starved stage, plain drivers | 3.0 | 5.7 | 8.0 | 6.1 |
| starved stage at 0.85 of a cell's current | 6.5 | 5.8 | 5.5 | 11.4 |
| starved stage, strong driver pull-ups | 15.0 | 9.5 | 6.3 | 8.3 |
| starved stage, drivers with weak pull-downs | 5.4 | 2.6 | 4.5 | 5.6 |

## Results

The line bench (`signoff sim signoff/maadll.toml line --samples 0`) gives the figures below at the 640 MHz lock point. Each run folder is build/refbuf2/u1_corner. ref_skew_lock640_ps is ref_p rising against ref_n falling, and ref_skew_fall_lock640_ps is ref_p falling against ref_n rising. Because the line wants a lag, neither is small, and a bound of a few ps on them would undo the fix.

| corner | tap_spacing_diff_rise_ps | tap_spacing_diff_fall_ps | ref_skew_lock640_ps | ref_skew_fall_lock640_ps | power_ref_lock640_uw | f_max_mhz | f_min_mhz | overlap_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 3.31 | 5.72 | 11.7 | −13.3 | 120.2 | 996.0 | 72.75 | 98.2 |
| ss | 3.29 | 5.25 | 10.5 | −19.2 | 108.3 | 879.2 | 97.83 | 95.6 |
| ff | 4.21 | 11.37 | 13.8 | −12.1 | 132.2 | 1069.4 | 33.59 | 99.5 |
| ss −40 °C | 5.25 | 7.01 | 49.0 | −59.0 | 101.5 | 814.3 | 5.90 | 99.7 |
| ff, 85 °C, 1.71 V | 5.40 | 8.18 | −11.6 | 11.8 | 112.4 | 1098.7 | 185.9 | 96.4 |

At ss the rising spacings are 194.3, 193.1, 194.3, 191.0, 192.3, 194.4, 193.7 and 195.8 ps, with no alternation from the second cycle on. ref_p's lag grows from 9 to 13 ps over the first ten cycles while the bias settles, so the skew figures are read at the fifth edge.

Every row of the line bench (range_640, range_320, band_overlap and tap_spacing) is met at all five. ref_buffer draws 101 to 132 µW, against 116 to 154 µW for the first version, because the drivers no longer fight a pair. The 320 MHz spacing difference (tap_spacing_diff_half_ps) is 14.3 to 26.5 ps, where the first version gave 16.7 to 32.4 ps.

## Open points

- XMn4 trades ss −40 °C against ff, 85 °C and 1.71 V. From 0.5 to 0.6 µm the first goes from 8.2 to 3.8 ps and the second from 5.5 to 7.1 ps in the private deck.
- The falling-edge spacing difference is still 11.4 ps at ff. It has no row, and XMp4 at 1.2 µm brings it to 8.5 ps in the private deck but takes ss −40 °C to 8.8 ps on the rising edge.
- The stage adds one cell's worth of gate load to vbn and vbp. The line bias bandwidth has not been rerun.
- The stage has no band loads, so its lag does not follow the band. The line locks in band 2 at ff, 85 °C and 1.71 V and still meets the row.

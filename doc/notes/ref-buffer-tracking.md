# Tap spacing at ss, −40 °C and the lag the line wants from ref_buffer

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

ref_buffer now ends in a starved stage that is a copy of a line cell without band loads, with its heads and feet on vbn and vbp, so its lag follows the line over corner, supply, temperature and vctrl. Two inverters split clk_in and a cross-coupled pair pulls mid_p and mid_n together ahead of the stage. mid_p's driver is 1.5 times wider to take back the extra inverter, and both drivers have a weak pull-down, which adds a lag of roughly 10 ps that does not scale with the corner. The port list gains vbn and vbp (clk_in, vbn, vbp, ref_p, ref_n, vdd, vss).

The attempts are listed below as the rising spacing difference in ps. The first row is the line bench and the others are the private deck at vctrl near lock in band 0 (the second row on the kit's plain ss section, without the high resistor and capacitor corner).

| attempt | ss −40 °C | tt | ff | ff, 85 °C, 1.71 V |
|---|---|---|---|---|
| pass gate, as it was | 29.9 | 5.7 | | |
| two inverter ranks with cross-coupled pairs, paths matched to 2 ps | 39.6 | | | |
| same, output pull-up halved | 4.8 | 19.5 | | |
| same, stacked or high-Vt pull-up | 3.9 to 32 | 21.6 to 36.9 | | |
| starved stage, plain drivers | 3.0 | 5.7 | 8.0 | 6.1 |
| starved stage at 0.85 of a cell's current | 6.5 | 5.8 | 5.5 | 11.4 |
| starved stage, strong driver pull-ups | 15.0 | 9.5 | 6.3 | 8.3 |
| starved stage, drivers as built | 5.4 | 2.6 | 4.5 | 5.6 |

## Results

The line bench (`signoff sim signoff/maadll.toml line --samples 0`) on the new ref_buffer gives the figures below at the 640 MHz lock point. ref_skew_ps is the larger magnitude of the two skews at vdd/2 (ref_p rising against ref_n falling, and ref_p falling against ref_n rising). Because the line wants a lag, this figure is not small, and a bound of a few ps on it would undo the fix.

| corner | tap_spacing_diff_rise_ps | tap_spacing_diff_fall_ps | ref_skew_lock640_ps | ref_skew_fall_lock640_ps | power_ref_lock640_uw | f_max_mhz | f_min_mhz | overlap_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 3.35 | 8.62 | 13.7 | −9.9 | 138.9 | 996.5 | 72.8 | 98.2 |
| ss | 10.81 | 5.33 | 22.0 | −19.5 | 124.0 | 882.0 | 97.9 | 95.6 |
| ff | 3.76 | 13.35 | 11.2 | −9.6 | 153.9 | 1068.6 | 33.6 | 99.5 |
| ss −40 °C | 5.44 | 5.00 | 49.7 | −52.7 | 116.1 | 814.5 | 5.90 | 99.7 |
| ff, 85 °C, 1.71 V | 3.62 | 10.03 | −10.0 | 13.8 | 130.9 | 1099.2 | 185.9 | 96.4 |

At ss −40 °C the spacings are now 191.1, 196.5, 193.6, 193.8, 192.6, 195.7, 194.9 and 196.7 ps on the rising edge. The 320 MHz spacing difference (tap_spacing_diff_half_ps) falls from 95.8 to 32.4 ps there.

## Open points

- tap_spacing misses at ss (10.8 ps against 8, where the last CI run gave 7.9 ps with the pass gate). The rising spacings are 188.0, 198.8, 190.9, 194.4, 191.2, 196.6, 193.4 and 197.2 ps, so the alternation runs the whole line instead of dying out. In the private deck a starved stage at 1.3 times a cell's current brought the lag at ss from 17 to 15 ps and left the difference at 11.1 ps, so the lag is not the whole cause there. The pass gate buffer in the same deck at ss gives 4.0 ps with a lag of 14.2 ps, but with edges of 40 to 60 ps where the starved stage gives 130 to 160 ps. The 1.3 times stage had edges of 105 to 130 ps and did no better, so we do not yet know whether the much faster edges explain the difference.
- ref_buffer draws 139 µW at tt, within its 0.15 mW share, but 154 µW at ff, because the starved stage runs at a full cell's current.
- The stage adds one cell's worth of gate load to vbn and vbp. The line bias bandwidth has not been rerun.
- The stage has no band loads, so its lag does not follow the band. At ff, 85 °C and 1.71 V the line locks in band 2 and still meets the row.
- The lag keeps growing by about 3 ps over the first ten cycles at ss −40 °C while the bias settles, so the skew figures are read at the fifth edge as before.
- The falling-edge spacing difference is still 8.6 to 13.4 ps at tt, ff and ff 85 °C, because the constant part of the lag is set for the rising edge.

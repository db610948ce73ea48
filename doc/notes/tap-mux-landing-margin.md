# Select landing too close to T/2 at ss

A select change must land between T/8 and T/2 after the earlier candidate tap falls. For the down-steps that leave an h = 0 code, out_a sits on the later tap, so the loading path from out_a's fall to the gate edges must fit between T/8 and 3T/8 (195 to 586 ps at 640 MHz). The committed tap_mux left 20.7 ps before T/2 at ss and 640 MHz (design review, R35), with 92 ps of early margin at ff.

All figures below are from the schematic. They come from private copies of the finepath and finepath_half testbenches with a line_bias instance whose vctrl is held at the line's lock point for the corner and mode, so that vbn and vbp are what the loop would give. The lock points are those of the line testbench: band 0 at 640 MHz, band 7 at 320 MHz, band 6 at ss and band 3 at ss and -40 °C. The line's own gate load on vbn and vbp is stood in for by bench capacitors. Runs with dev in their names walk codes 0, 1, 2, 1, 0 only, which contains one down-step of the critical kind. The others walk all 32 steps up and down across the wrap with the divider's load strobe.

## Where the time goes

We read the edges of the committed block along the loading path in a dev walk (build/h2/base_dev_tt, base_dev_ss and base_dev_ff). Times are after the tap's fall, at mid-supply.

| node | tt | ss | ff |
|---|---|---|---|
| out_a falls | 128 ps | 166 ps | 92 ps |
| ld1 rises | 210 ps | 296 ps | 145 ps |
| gclka falls | 286 ps | 401 ps | 204 ps |
| last gate edge | 402 ps | 563 ps | 291 ps |

The chain spreads by 272 ps from ss to ff against a window 391 ps wide, so even a centred landing would leave only about 60 ps on each side. The path also hid a second fault. At ss, en2 reached mid-supply only 65 ps before ld1 rose, so the clock gate was still waiting for its enable. out_a rises over about 600 ps at ss, ld1 then falls through a 0.42 um nfet, and en2 rises through three 1.5 um pfets in series.

## Replica in the 640 MHz path

We first put a replica of a line cell into the loading path, so that its T/8 would take the place of gate delay. Three versions were tried in dev walks at 640 MHz.

| version | runs | late margin, tt | late margin, ss |
|---|---|---|---|
| whole line cell with band loads, gated by en2, driven from out_a and ld1, then two clock inverters | build/h2/v1_dev_tt, v1_dev_ss | 35.8 ps | -190.0 ps |
| one side of a cell at twice the size, gated, driven from out_a, then two clock inverters | build/h2/v2a_dev_tt, v2a_dev_ss | 153.5 ps | -4.4 ps |
| ld1's pull-up starved from vbp with the band loads, heads of 2, 4 and 6 times the line's | build/h2/v3a_dev_*, v3b_dev_*, v3c_dev_* | 116 to 152 ps | -34.4 to -3.8 ps |

Every version landed later than the committed block and spread no less. out_a falls over about 250 ps (10 to 90%) at tt, so a starved stage driven from it is held back by its input pfet and not by its head. In the third version ld1 rose 130 ps after out_a at tt and 167 ps at ss, where a stage set by its head current would take the same time at both, and widening the head from 14 to 42 um took only 7 ps off. Each replica also needs a restoring stage after its slow edge, which adds gate delay of its own. At 640 MHz T is the same at every corner, so the replica could only help by replacing gate delay, and it could not replace enough.

We also tried a foot on vbn under each clock gate, so that the fall of gclka is set by the bias current. It delays ff more than ss, but not by enough. A 20 um foot moved the ss late margin from 76.5 to 52.6 ps and the ff early margin from 77.4 to 107.9 ps (build/h2/s1_dev_* against s2_dev_*), and a 40 um foot gave 67.0 and 85.4 ps (s3_dev_*), so the foot was left out.

## Fix

The 640 MHz path keeps its gates and is made faster, mostly at ss:

- ld1's nfet is 1 um, so ld1 falls early and en2 settles long before the next loading edge.
- The enable NOR3 has 3 um pfets.
- ld1's pfet is 6 um and the clock gates' nfets are 5 um, while their pfets are minimum to keep ld1 light.
- The half-rate branch no longer hangs on out_a, which takes two gates off that node.

The half-rate hold now follows the period. sl1 rises through a line cell's head on vbp and a 3 um input pfet, and it carries the cell's three band capacitors with their switches, so its delay scales with T/8 in every band. It is driven from ld1b instead of out_a, because every gate on out_a costs landing time at 640 MHz. Its NOR has a 1 um nfet against two 1 um pfets in series, so slowb falls early on the slow sl1 ramp. From out_a's fall to gclka's fall, the hold took 264 ps longer at ss than at ff with a minimum NOR (build/h2/q7_devh_ss, q7_devh_ff) and 230 ps longer with this one (q8_devh_ss, q8_devh_ff), both while it was still driven from out_a. The head is switched on only in half-rate mode while a load is enabled, through a wide pfet driven from the enable latch, which settles half a period ahead. With the head running on every edge, tap_mux and the interpolator took 40 µW more than the committed block at tt and 320 MHz (build/h2/s4_fph_tt), and with the switch they take 16 µW more. vbn is not used.

## Results

Whole walks, schematic. Every run has no runt pulse and no unloaded step. Margins are the worst of the 32 steps.

| mode | corner | run | early margin | late margin |
|---|---|---|---|---|
| 640 MHz | tt | build/h2/s6_fp_tt | 173.5 ps | 202.5 ps |
| 640 MHz | ss | build/h2/s6_fp_ss | 301.4 ps | 67.7 ps |
| 640 MHz | ff | build/h2/s6_fp_ff | 72.8 ps | 306.2 ps |
| 640 MHz | ss, -40 °C | build/h2/s6_fp_sscold | 289.1 ps | 81.9 ps |
| 320 MHz | tt | build/h2/s6_fph_tt | 373.8 ps | 388.9 ps |
| 320 MHz | ss | build/h2/s6_fph_ss | 606.7 ps | 146.7 ps |
| 320 MHz | ff | build/h2/s6_fph_ff | 179.6 ps | 579.8 ps |
| 320 MHz | ss, -40 °C | build/h2/s6_fph_sscold | 583.9 ps | 162.8 ps |

The ss corner is already at 1.71 V, so no separate low-supply run was needed. The committed block on the same testbenches gave 195.2 / 177.8 ps at tt and 640 MHz (build/h2/base_fp_tt) and 328.5 / 432.4 ps at tt and 320 MHz (base_fph_tt), early / late. At ss the worst late step is the down-step from code 6 to 5, which lands about 4 ps after the other down-steps. The fine steps moved little. The largest step error at tt went from 7.0 to 9.2 ps at 640 MHz and from 18.8 to 16.5 ps at 320 MHz.

| power of tap_mux and interpolator, tt | committed | this version |
|---|---|---|
| 640 MHz | 277.8 µW (build/h2/base_fp_tt) | 281.0 µW (build/h2/s6_fp_tt) |
| 320 MHz | 206.5 µW (build/h2/base_fph_tt) | 222.6 µW (build/h2/s6_fph_tt) |

The hold adds one line cell head (7 um by 0.25 um) to vbp, about 5% of the line's own gate load on that node.

## Caveats

The taps in these testbenches are ideal edges behind buffers stronger than the line's own tap buffers. The margins are measured from the tap's fall, but out_a's fall is part of the loading path and depends on how hard the tap drives the mux. With the line's 0.84 / 0.42 um tap buffers the landing will sit later, so the fine testbench on the real line must show the late margin at ss.

The margins at 640 MHz are still short of 100 ps. What is left is the spread of the gate chain from out_a's fall to the flop outputs, about 250 ps from ss to ff. A larger gain needs a shorter chain, for example a loading edge that does not pass through out_a's slow node.

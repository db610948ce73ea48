# Interpolator: a slope stage ahead of the mixing node

The tap muxes now end in a restoring stage each, so out_a and out_b reach the interpolator as full-swing edges of 30 to 80 ps. The old interpolator shorted two inverters at one node and found a midpoint only because its inputs were slow RC ramps from the pass gates. With squared-up inputs the first input's pull-down only fights the second's pull-up, and the h = 1 edge follows the later tap (23 to 28 ps late at ff, note "Interpolator: the mixing node did not settle at ss"). The new interpolator makes its own slow ramps, and makes them follow the tap spacing, so the overlap that the mixing node needs scales with band, mode and corner.

## Design

Each input goes through a small inverter into a slope stage that copies one side of a line cell: a head pfet 7/0.25 µm on vbp, a foot nfet 3.5/0.25 µm on vbn, an inverter 3/1.5 µm at 0.15 µm, and the three band MIMs (1 × 1, 1 × 2.15 and 1 × 4.45 µm) on nfet switches driven by band0 to band2. A pair of gate-only devices (pfet 4.2 µm and nfet 2.5 µm at 0.15 µm, with source and drain on their own rails) stands in for the next cell's input and the tap buffers, so ramp_a and ramp_b carry the fixed load of a line node as well as its band load. Their 20 to 80% rise times stay within 5% of a line node's in every band and corner we ran (table below).

ramp_a and ramp_b drive two inverters shorted at mix. mix also carries the smallest MIM and a band load of its own, and one inverter makes fine from it. The input inverter is there so that fine's rising edge comes from the rising ramps, which the heads set. The falling ramps, set by the feet, do not track the line as well. At ss and -40 °C their 20 to 80% time is 122 ps at 640 MHz, against 185 ps at tt. Only fine's falling edge uses them, and in the core that edge is taken from the second interpolator anyway.

The half-rate capacitor, its transmission gate and the half_rate port are gone. The band bits now scale both the ramps and the mixing node, and the slow bands serve 320 MHz with no switch of their own. With every band bit low the band plates float on their off switches, as the line's do, and our deck holds them at 0 V by .ic. The keeper that is being designed for the line's off plates should be copied onto these nine plates too.

| port | direction | description |
|---|---|---|
| out_a | in | tap k from mux A |
| out_b | in | tap k (h = 0) or tap k+1 (h = 1) from mux B |
| vbn, vbp | in | the line's starving biases |
| band0, band1, band2 | in | band bits, the line's own |
| fine | out | rises with out_a, delayed by the table's figure |
| vdd, vss | supply | |

| group | devices |
|---|---|
| input inversion | XMin_an, XMin_ap, XMin_bn, XMin_bp (0.42/0.84 µm) |
| slope stages | XMha, XMpa, XMna, XMfa and band load XC0a to XC2a, XMs0a to XMs2a, dummy XMda_p, XMda_n, and the same for b |
| mixing node | XMma_n, XMma_p, XMmb_n, XMmb_p (lvt, 0.6/1 µm at 0.35 µm), XCmix (1 × 1 µm), band load XC0m to XC2m (1 × 1, 1 × 1.7, 1 × 3.5 µm) on XMs0m to XMs2m |
| output | XMn_out, XMp_out (0.84/1.68 µm) |

The mixing devices are low threshold because standard devices gave a midpoint that moved with temperature. At a p/n ratio of 6, for example, the h = 1 code sat 3.3 ps late at ss and 14.7 ps early at ss and -40 °C. The band load on mix is there for the slow bands. There the ramps are long and the mixing stage works almost statically, and without it the h = 1 codes at ss and -40 °C (320 MHz, band 6) sat 20 to 23 ps early. Its two larger plates are 0.8 of the line's, which splits what is left evenly between ss at 85 °C and at -40 °C.

## How we ran it

Every figure is from a private block deck on the schematic: clk_in (40 ps edges through 100 Ω) into ref_buffer, dll_line and line_bias, with vctrl held by a source and ipump held at 0.9 V. Tap k's a copy and tap k+h's b copy each go through two small inverters (0.42/0.84 µm, then 0.84/1.68 µm) into out_a and out_b, which stand in for the mux restoring stages and give 30 to 45 ps edges. fine drives a 0.84/1.68 µm inverter with 2 fF on its output. The kit's model files are included as the project's corners use them (ss with res and cap high, ff with res and cap low), with trap integration and a 20 ps step ceiling. Codes 4 to 8 (taps 2 to 4) run as five short runs side by side, 14 periods at 640 MHz and 10 at 320 MHz, and every figure is read over the last five periods. The line's band plates and the interpolator's are held at 0 V by .ic, as in the line and interpolator bench.

The midpoint error is fine(h = 1 on taps k, k+1) minus the mean of fine(h = 0 on tap k) and fine(h = 0 on tap k+1). mix is read at every out_a edge, as its distance from the rail it should have reached. The power is the interpolator's own supply current over four periods.

vctrl was set so that tap 8 lands within a few ps of tap 0 plus T. With these corners the lock points differ from the line and interpolator bench's at ss and ff (at 0.925 V tap 8 was 38 ps late at ss, and at 0.9665 V it was 39 ps early at ff).

| run | corner | band | vctrl (V) | tap 8 - tap 0 - T (ps) |
|---|---|---|---|---|
| build/interp/final3_tt640 | tt | 0 | 0.9305 | -1.0 to 0.2 |
| build/interp/final3_ss640 | ss | 0 | 0.942 | 2.1 to 3.4 |
| build/interp/final3_ff640 | ff | 0 | 0.953 | 4.3 to 5.4 |
| build/interp/final3_sscold640 | ss, -40 °C | 0 | 1.090 | 1.6 to 3.1 |
| build/interp/final3_tt320 | tt | 7 | 0.9225 | -1.8 to 1.2 |
| build/interp/final3_ss320 | ss | 6 | 0.9403 | -0.1 to 2.3 |
| build/interp/final3_ff320 | ff | 7 | 0.9081 | -3.0 to 0.9 |
| build/interp/final3_sscold320 | ss, -40 °C | 6 | 1.11 | 0.8 to 2.5 |

## Results

| 640 MHz, band 0 | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|
| midpoint error, codes 5 and 7 (ps) | 0.8, 1.5 | 4.8, 4.3 | -0.1, -0.8 | -4.2, -4.0 |
| steps 4 to 8 (ps) | 100.6, 99.0, 98.5, 95.4 | 104.5, 94.9, 101.6, 93.1 | 99.7, 99.9, 98.1, 99.6 | 100.1, 108.4, 89.7, 97.7 |
| mix short of the rail, worst (% of vdd) | 0.03 | 0.22 | 0.03 | 0.03 |
| out_a to fine, h = 0 and h = 1 (ps) | 368 to 372, 469 | 435 to 439, 540 | 316 to 321, 415 to 418 | 435 to 439, 530 to 537 |
| fine duty (%) | 49.60 to 50.86 | 49.79 to 50.65 | 49.15 to 51.06 | 47.64 to 50.25 |
| ramp_a and line node rise, 20 to 80% (ps) | 233, 236 | 215, 223 | 241, 241 | 222, 233 |
| supply power, h = 0 and h = 1 (µW) | 156.3, 175.0 | 142.1, 153.0 | 172.1, 204.0 | 133.2, 146.8 |

| 320 MHz | tt, band 7 | ss, band 6 | ff, band 7 | ss, -40 °C, band 6 |
|---|---|---|---|---|
| midpoint error, codes 5 and 7 (ps) | -0.2, -1.1 | 8.6, 7.6 | -3.6, -5.7 | -8.8, -7.5 |
| mix short of the rail, worst (% of vdd) | 0.01 | 0.07 | 0.02 | 0.01 |
| out_a to fine, h = 0 and h = 1 (ps) | 640 to 648, 831 to 841 | 728 to 735, 929 to 936 | 551 to 559, 737 to 750 | 745 to 753, 924 to 943 |
| fine duty (%) | 48.99 to 50.34 | 49.29 to 50.23 | 48.91 to 50.78 | 47.19 to 49.95 |
| ramp_a and line node rise, 20 to 80% (ps) | 443, 454 | 427, 438 | 452, 463 | 441, 454 |
| supply power, h = 0 and h = 1 (µW) | 131.4, 149.9 | 121.6, 132.3 | 134.2, 166.1 | 116.2, 129.5 |

Every midpoint error is within 10 ps. ss at 320 MHz (8.6 ps) and ss at -40 °C at 320 MHz (-8.8 ps) miss the 5 ps we aimed at, and ff at 320 MHz is at -5.7 ps. The spread between ss at 85 °C and at -40 °C is 9 ps at 640 MHz and 17 ps at 320 MHz, and the sizes only move it around. At 640 MHz the steps at ss and -40 °C alternate (108.4 and 89.7 ps) with the line's own tap spacing there, and the midpoint error takes that out. At 320 MHz fine still moves by up to 9.5 ps over the five read periods in one run, the same way in every code, so the differences hold but the runs are not fully settled.

Two checks ran on three codes each. With the stand-in's second inverter cut to 0.42/0.84 µm, out_a's edges grow to 54 ps at tt and 65 to 71 ps at ss, and the code 5 midpoint error is 0.7 ps at tt 640 MHz (build/interp/slow_tt640), 8.6 ps at ss 320 MHz (slow_ss320) and -9.1 ps at ss and -40 °C 320 MHz (slow_sscold320). At the top of the line, codes 14 to 16 (taps 7 and 8) give a code 15 error of 0.8 ps at tt and -4.5 ps at ss and -40 °C, at 640 MHz (wrap_tt640, wrap_sscold640).

Read at tt 640 MHz and code 5, ramp_a leaves ground about 60 ps after out_a and rises almost linearly, reaching 1.66 V after 440 ps. ramp_b follows one tap later, mix falls from 1.76 V to 0.17 V between 240 and 490 ps, and fine rises 469 ps after out_a. mix stays within 0.03 V of the rails for the rest of each half period.

The interpolator uses 156 µW at tt 640 MHz (h = 0) and 175 µW with h = 1, split as below for codes 4 and 5 (build/interp/pw_final_c4 and pw_final_c5, the same decks with the groups on separate supplies). The core carries two interpolators, so they take about 0.33 mW against the 0.3 mW that the muxes and interpolator share, and the IP would go from 3.42 mW to about 3.7 mW before the muxes' new stages are counted. The slope stages take half of it. They copy a line node's load, so they can only be made cheaper together with the line.

| group, tt 640 MHz | code 4 (µW) | code 5 (µW) |
|---|---|---|
| input inversion | 32.7 | 32.7 |
| slope stages | 79.0 | 78.6 |
| mixing node | 29.4 | 48.5 |
| output | 14.9 | 13.9 |

## Attempts

Each attempt has its own run folder under build/interp. Unless a row says otherwise, it ran at 640 MHz in band 0 on codes 4 to 6, and gives the midpoint error of code 5. The try1 runs at ss and ff were first made with the kit's ss and ff sections alone, and the figures below are from the runs with the project's corners.

| run | change | midpoint error (ps) | note |
|---|---|---|---|
| try1 | slope stage straight on out_a, so fine rises on the feet's falling ramps. Mixing 0.5/1 µm at 0.3 µm, two output inverters, codes 4 to 8 | tt 4.4, ss 8.3, ff 0.9, ss -40 °C 25.9 | falling ramp 118 ps at ss -40 °C against 175 ps at tt, 117 to 124 µW at tt |
| lvt1 | as try1 with lvt mixing at 0.35 µm | ss 15.0 | |
| mixA, mixB | stronger mixing, 1/2 and 1.5/3 µm at 0.15 µm | ss 22.8 and 28.2 | a faster mix follows the later input more |
| mixC | mixing at 0.5 µm and a 1 × 1 µm MIM on mix | ss 5.3, ss -40 °C 11.7 | |
| mixD | a 2.5 × 2.5 µm MIM on mix | ss 10.6 | |
| mixE | mixing at 1 µm | ss -19.4 | mix stops 26 to 40% short of the rail |
| inv1 | input inversion, fine on the heads' rising ramps, mixC's mixing | ss -8.2, ss -40 °C -19.3 | |
| inv2, inv3 | mixing at 0.3 µm, then 0.42/0.84 µm at 0.15 µm | ss -11.5, ss -40 °C -26.0 and -18.5 | |
| inv4, inv5 | pfet 2 and 3 µm against nfet 0.5 µm at 0.3 µm | ss -40 °C -19.1 and -14.7, inv5 at ss 3.3, tt -3.9, ff -7.8 | 18 ps between ss and ss -40 °C |
| half1 | half head and foot, ramps twice as long | ss -10.3, ss -40 °C -25.8 | ramp length did not set the error |
| lvt2 | lvt mixing 0.42/1.26 µm at 0.35 µm | ss -40 °C 15.3, ff 16.2 | |
| lvt3 | lvt mixing 0.6/1 µm at 0.35 µm, input inverters 0.84/1.68 µm | tt 0.8, ss 3.9, ff 0.1, ss -40 °C -5.6 | 158 and 178 µW at tt |
| lean1 | lvt3 with the dummy load and the input inverters cut to minimum, mixing 0.42/0.7 µm | tt 16.9, ss -40 °C 13.6 | ramps of 126 ps against the line's 235 ps, only 118 µW at tt |
| lean2 | lean1 with the dummy load back | tt 4.7, ss 9.4, ff 3.2, ss -40 °C 2.5 | 150 and 163 µW at tt |
| fin, fin2, fin3 | lvt3 with 0.42/0.84 µm input inverters, codes 4 to 8, then 320 MHz | 640 MHz within 5.6, 320 MHz tt -4.7, ss 1.8, ff -6.9, ss -40 °C -22.8 | |
| mb | band load on mix copied from the line | 320 MHz ss -40 °C -6.1, later ss 10.1 (final2_ss320) | |
| t1 | as mb at 0.8 of the line's plates, pfet 1.15 µm | 320 MHz ss 14.5, ss -40 °C -2.5 | the ratio moves both corners alike |
| t2, final3 | as mb at 0.8 of the line's plates | 320 MHz ss 8.6, ss -40 °C -8.8 | the circuit as committed |

## Line and interpolator bench at tt

We also ran the line and interpolator bench at tt (`signoff sim signoff/maadll.toml fine --corner tt --samples 0 --out build/interp/fb_tt`) on a copy of its deck with the new instance line and its nine band plates held at 0 V by .ic. That deck still has the old tap_mux, whose out_a and out_b are the slow pass-gate nodes, so these figures show the interpolator behind the old muxes and not the product's path.

| row, tt | before (README) | build/interp/fb_tt |
|---|---|---|
| dnl (LSB) | 0.094 | 0.0831 |
| inl (LSB) | 0.129 | 0.0686 |
| duty, 640 MHz (%) | 46.95 to 48.17 | 44.66 to 46.98 (missed) |
| duty, 320 MHz (%) | | 47.44 to 49.70 |
| glitch_free, both modes | 0 | 0 |
| mix_settle, 640 and 320 MHz (%) | | 0.36, 0.02 |
| land_early, land_late (ps) | 177, 176 | 172, 182.4 |
| fine_lock_hold, 640 and 320 MHz (ps) | | 1.412 (missed), 0.77 |

fine's fall now comes from the feet's ramps, and we have not yet traced how much of the lower duty that explains. In the core the fall is taken from the second interpolator's rising edge. fine_lock_hold misses its 1 ps at 640 MHz, and we have not yet found out whether the slope stages' kicks on vbn and vbp move the line.

## Not yet run

The line and interpolator bench at the other corners, the finepath benches, the noise bench and the mismatch samples have not been run with this interpolator, and their decks still use the old port list. The real tap_mux restoring stage and the edge combiner were not in the deck either, so the midpoint should be read again with the real stage. Only codes 4 to 8 and 14 to 16 ran, and the other bands at each frequency did not.

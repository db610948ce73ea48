# Interpolator: the mixing node did not settle at ss

At ss the even fine codes, where both muxes sit on one tap, were spaced alternately long and short with the tap's parity (design review R33). In a fine-path run without the loop the interpolator's output rose about 500 ps after out_a, and its mixing node swung only between 0.33 and 1.55 V at code 2. A node that never reaches the rails starts each edge from a level set by the balance of pull-up and pull-down charge over the period. The two inverter chains of the line give their taps slightly different duty, so that level, and with it the edge, moved with the tap's parity.

## Cause

mix carried a 4 × 4 µm MIM (about 34 fF) behind the two input inverters, and the inputs themselves are slow. out_a and out_b come from the tap buffers through the pass gates and swing only 0.16 to 1.43 V at ss with edges of about 600 ps (0.04 to 1.60 V at tt). The input inverters spend most of each edge in their linear region, and mix lags behind them by the MIM's time constant. At ss the two delays together were longer than half a period.

## Fix

XCmix and XChalf are now 2.4 × 2.4 µm. Everything else in the interpolator is unchanged, so out_a and out_b see the same load. The slow inputs still overlap for much longer than one tap step, so the two input inverters work as a linear sum and the h = 1 codes land near the midpoint. mix now reaches each rail early in the half period at every corner, and fine rises about 115 ps earlier at tt than before (table below). The coarse retimer is clocked from fine, so its landing window should be checked again with this delay.

We tried three other ways first, all on the schematic:

- Small inverters ahead of the mixing stage, to square up out_a and out_b and lighten them (build/h1/c1, c2, c2_3.5 and c2_4, interpolator alone with RC-shaped inputs, runs build/h1/u_c1, u_c2, u_c2_3.5 and u_c2_4). The mix settled, but the sharp edges put one mixing inverter against the other during the tap step, and the h = 1 edge landed 23 to 28 ps late at ff with any MIM from 3 × 3 to 4 × 4 µm. We dropped the buffers.
- The old stage with a 2 × 2 µm MIM (build/h1/fp_c3_2_ss, _tt, _ff, codes 2 to 4). mix settled within 0.5% of vdd at ss, but the h = 1 code at ff sat 14.5 ps early of the midpoint.
- A 2.8 × 2.8 µm MIM (build/h1/fp_c3_2.8_ss, build/h1/fin28_ss and fin28_ff, codes 2 to 4). mix stopped 6.5% of vdd short of the rail at ss, and the h = 1 code at ff still sat 11.6 ps early, while the duty at ff fell by 0.7%.

## Results

The runs use a private fine-path deck (ref_buffer, line_bias, dll_line with vctrl held by a source, tap_mux, interpolator, output_driver into 50 fF, the code held in the select flops). The third tap copies carry a small inverter each in place of the PFD, sampler and divider. vctrl was set so that tap 8 lands within 2.5 ps of tap 0 plus T (band 0 at 640 MHz: 0.9305 V at tt, 0.925 V at ss, 0.9665 V at ff). Every figure is from the schematic, with all 16 codes at 640 MHz, each code in its own run and six periods read after 9 periods of settling. mix is read at its extreme in the half period before each input edge.

| figure, 640 MHz | tt, before (build/h1/base_tt640) | tt (build/h1/fin640_tt) | ss, before (build/h1/base_ss640, codes 2 to 6) | ss (build/h1/fin640_ss) | ff (build/h1/fin640_ff) |
|---|---|---|---|---|---|
| mix short of the rail, worst (% of vdd) | 3.7 | 0 | 23.0 | 2.7 | 0 |
| steps, smallest and largest (ps) | 82.9, 103.1 | 88.0, 108.2 | 44.6, 138.2 | 88.5, 111.1 | 81.9, 111.8 |
| DNL (LSB) | 0.151 | 0.108 | | 0.138 | 0.161 |
| INL, endpoint (LSB) | 0.151 | 0.131 | | 0.171 | 0.184 |
| clk_fine duty (%) | 38.98 to 46.28 | 47.69 to 48.87 | 42.86 to 55.76 | 49.57 to 52.48 | 47.36 to 48.90 |
| fine after out_a, h = 0 codes (ps) | 416 | 301 | 475 to 563 | 431 to 435 | 207 to 209 |
| interpolator supply power (µW) | 119.3 | 76.4 | 90.5 | 72.5 | 80.2 |

The before run at tt used vctrl 0.9206 V, which left tap 8 25.7 ps late, and that error sits in the steps of codes 0 and 15 (82.9 and 91.1 ps). Its other steps are within 7 ps of the LSB, and its 38.98% at code 4 is a read window that ran past the end of the run. The before run at ss reproduces the review's finding: the even codes 2, 4 and 6 are 92.7 and 263.0 ps apart, while out_a moves by 182.8 and 204.2 ps.

At ss the even codes still alternate, but now with the mux outputs. out_a's rising edge moves by 207, 183, 204, 187, 198, 189, 199 and 196 ps from tap 0 to tap 8, and the clk_fine steps follow it to within 4 ps. The interpolator itself adds an h = 1 error of about 8 ps early at tt and 13 ps early at ff. That is what holds DNL at ff to 0.161 LSB, over the 0.15 aimed at. At 320 MHz we ran codes 0 to 7 in band 7 at tt and ff and band 6 at ss, with vctrl at the line bench's lock points (0.9196, 0.9189 and 0.9182 V), which left tap 8 about 16 ps late of tap 0 plus T in every run. That error sits in code 0.

| figure, 320 MHz, codes 0 to 7 | tt (build/h1/fin320_tt) | ss (build/h1/fin320_ss) | ff (build/h1/fin320_ff) |
|---|---|---|---|
| mix short of the rail, worst (% of vdd) | 0 | 0.2 | 0 |
| steps from code 0 (ps) | 187.7, 205.0, 189.2, 197.5, 195.4, 203.2, 186.2 | 196.5, 207.7, 185.6, 189.6, 201.1, 204.1, 186.8 | 178.2, 209.9, 185.3, 207.0, 187.9, 208.6, 179.5 |
| largest step error (LSB of 195.3 ps) | 0.050 | 0.063 | 0.088 |
| interpolator supply power (µW) | 70.3 | 66.6 | 76.4 |

## Open at ss and -40 °C

The crossing at ss and -40 °C (build/h1/fin640_sscold, codes 0 to 7, vctrl 1.082 V, tap 8 within 2.7 ps) still misses. There out_a swings only from 0.04 to 1.29 V and is high for 37 to 42% of the period, so the mixing nfets get little gate drive for a short time. mix stops up to 12.2% of vdd short of ground (code 3), and the steps from code 0 are 107.7, 135.7, 87.5, 61.2, 108.7, 116.3 and 94.3 ps. out_a already alternates by 219, 173 and 209 ps between the even codes, and the interpolator adds about 20 ps either way to that. clk_fine's duty is 36.3 to 42.1%, which follows out_a. A stronger pull-down or a smaller MIM would settle mix there, but both move the h = 1 codes further from the midpoint at ff, and the duty can only be mended ahead of out_a. The ss corner is already at 1.71 V, so the crossing at vdd = 1.71 V is the ss run itself.

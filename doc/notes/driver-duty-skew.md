# Output driver: clk_fine duty below 47.5% at tt

On the whole core at tt every code's duty at clk_fine sat between 44.9 and 46.1%, so the duty row (50 ± 5% with mismatch) missed before any mismatch was added. The fine path's own share of the row is 50 ± 2.5%.

## Cause

The fine path passes on the duty of the mux outputs. In the private fine-path runs (schematic, build/h1/base_tt640) out_a is high for 45.0 to 46.4% of the period at tt, read at vdd/2, and clk_fine for 45.0 to 46.3%. out_a swings between 0.04 and 1.60 V and is centred about 80 mV below mid-rail, so it crosses vdd/2 late on the rise and early on the fall. It is closer to 50% at ss (47.3 to 49.9%) than at tt or ff (44.8 to 45.5%).

## Fix

Both stages of output_driver are skewed toward a fast rising output: XMn1 1.15 µm and XMp1 2.1 µm in the first stage, XMn2 2.65 µm and XMp2 7.8 µm in the second, against 1/2.4 and 3/7.2 µm before. With the new interpolator the skew adds 1.7% of the period (27 ps) at tt: codes 2 and 3 read 45.99 and 46.59% with the old driver (build/h1/fin_olddrv_tt) and 47.69 and 48.30% with the new one. The load on fine is a little lighter than before (3.25 against 3.4 µm of gate). clk_coarse gets the same skew, a few tens of ps, which is negligible at 40 MHz.

A gate-delay skew grows at ss, while the duty error it corrects is smallest there, so the size is a compromise between ss and ff. We tried two stronger skews on the schematic (codes 2 to 4 or 2 to 6 at 640 MHz):

| attempt | sizes n1/p1, n2/p2 (µm) | duty at tt | duty at ss | duty at ff | runs |
|---|---|---|---|---|---|
| 1 | 1.5/1.6, 2/9 | 51.7 to 52.3% | | | build/h1/fp_vA_tt |
| 2 | 1.25/2.0, 2.5/8.1 | 48.5 to 49.3% | 50.6 to 53.3% | 48.0 to 49.2% | build/h1/fp_vC_tt, _ss, _ff |
| 3 (kept) | 1.15/2.1, 2.65/7.8 | 47.7 to 48.9% | 49.6 to 52.5% | 47.4 to 48.9% | build/h1/fin640_tt, _ss, _ff |

Lowering the threshold of the interpolator's restoring inverter (XMn_out 1.2 µm, XMp_out 1.4 µm, build/h1/fp_vB_tt) took 2.8% off the duty at tt and did nothing for the midpoint of the h = 1 codes, so it was not kept.

## Results

All 16 codes at 640 MHz, schematic, private fine-path deck with the line's taps:

| corner | clk_fine duty | out_a duty | driver supply power | run |
|---|---|---|---|---|
| tt | 47.69 to 48.87% | 45.1 to 46.2% | 162.9 µW (162.2 µW before, build/h1/base_tt640) | build/h1/fin640_tt |
| ss | 49.57 to 52.48% | 47.3 to 49.9% | 148.2 µW | build/h1/fin640_ss |
| ff | 47.36 to 48.90% | 44.8 to 45.5% | 177.5 µW | build/h1/fin640_ff |

At 320 MHz (codes 0 to 7) the duty is 48.49 to 49.45% at tt, 49.28 to 50.59% at ss and 48.01 to 49.89% at ff (build/h1/fin320_tt, _ss and _ff). ff misses the 47.5% floor by 0.14% at code 4. The spread from the lowest code at ff to the highest at ss is 5.1%, wider than the 5% window, so no uniform shift of the driver can meet both. Most of that comes from the taps: out_a differs by 2.6% between the line's two chains at ss and sits 3% lower at ff than at ss.

## Later

The skew is gone. clk_fine now falls on code c + 8's rising edge through edge_combiner, so the driver is
symmetric and the duty no longer depends on the taps' own duty (note "Edge combiner and symmetric output
driver").

# Select loading edge lands too late

The first tap_mux took its loading clock from fine_fb, the interpolator output, delayed by a replica cell loaded like a line cell. At tt and 640 MHz the select change then landed about 1 ns after the earlier candidate tap's fall, far outside the window of T/8 to 7T/16 (195 to 684 ps). The path adds up as follows: mux 70 ps, mixing node 240 ps, restoring inverter 70 ps, replica 280 ps, clock sharpening and buffer 200 ps, flop and decoder 200 to 300 ps. The interpolator alone uses most of the window, because its mixing edge must be as slow as the tap spacing.

The second version clocked the replica from out_a, with Gray flops and the decode after them. For an h = 0 down-step the loading edge follows the later of the two candidate taps, so every gate edge must land between T/8 and 3T/8 after out_a falls, 195 to 586 ps at 640 MHz and 391 to 1172 ps at 320 MHz. The late margin was -28 ps at tt with no runt pulse and -236 ps at ss with 4 runt pulses (finepath testbench, schematic, build/finepath/base_tt and base_ss). The replica had no band load, so it did not follow the period into half-rate mode either. A gate path spreads about 1.8:1 from ss to ff against the 3:1 window, so the path must be short and must scale with the mode.

## Fix

- The replica is gone. out_a drives one inverter (ld1), whose rise is the loading edge.
- The enables are registered one-hot in 16 flops with the Gray decode ahead of them, so no gate sits between a flop and its transmission gate. Each flop has two slaves, so q and qb switch together. The Gray flops with the decode after them landed at 508 to 566 ps at tt (build/finepath/dev/p5), about 100 ps later.
- The flop clock is gated by a latched load, with one NAND2 for each mux, so each drives eight flops.
- In half-rate mode a slow branch (sl1, then two NOR gates) holds the clock gates shut for about 300 ps more.

Walks at 640 MHz and 320 MHz (finepath and finepath_half testbenches, schematic) with this version gave the figures below. Gate edges are times after the earlier candidate tap's fall, over the steps whose load strobe is clear of the loading edge, and h = 0 down-steps land T/8 later.

| run | mode | corner | gate edges | runts | early margin | late margin |
|---|---|---|---|---|---|---|
| build/finepath/r2_finepath_tt | 640 MHz | tt | 382 to 402 ps | 0 | 187 ps | 83 ps |
| build/finepath/r2_finepath_ss | 640 MHz | ss | 528 to 548 ps | 1 | 333 ps | -230 ps |
| build/finepath/r2_finepath_ff | 640 MHz | ff | 284 to 291 ps | 0 | 89 ps | 83 ps |
| build/finepath/r2_finepath_half_tt | 320 MHz | tt | 705 to 738 ps | 0 | 314 ps | 434 ps |

The late margins at every corner, and the runt at ss, come from the steps whose load strobe rises just before the loading edge. The note on load setup describes them and the change that followed, after which the walk at ss (build/finepath/r3_finepath_ss) met every row with an early margin of 348 ps and a late margin of 23 ps. The power of the tap muxes and interpolator at tt fell from 319 uW (base_tt, load held high) to 277 uW over four 40 MHz cycles of the walk (r3_finepath_tt, with a load every eight periods), because the flop clock now runs only on loading edges.

# Steps land late when the load strobe rises at the loading edge

In the 640 MHz walks with the first one-hot tap_mux, the steps at one tap switched their gates much later than the others. At tt (build/finepath/r2_finepath_tt) the steps with out_a on tap 4 switched 497 to 503 ps after the earlier tap's fall against 382 to 402 ps for the others. At ss (r2_finepath_ss) the same steps switched at 803 to 817 ps, the h = 0 down-step from code 8 to 7 at 999 to 1011 ps, the late margin was -230 ps and clk_fine had one runt pulse. At ff (r2_finepath_ff) it hit the steps at tap 3, about 210 ps late.

The load strobe is registered on tap 6, so its edges sit at a fixed place in the period, and for one k its rising edge falls just before ld1 rises. The clock gate's latch was open until ld1 rose, and the path from load through the NOR, the latch and the enable NOR to the clock NAND takes about 150 ps. When load rose inside that time the enable reached the NAND after ld1, and the flop clock fell late. Which k it hits moves with the divider's delay, so with the corner.

We now use only samples of load that are half a period old. The enable for an edge is load as it was at the last ld1 fall OR load as it was at the ld1 rise before that (a latch pair). Samples are taken every half period, so a T-wide strobe always gives one clean sample, and each sample has half a period to settle before the clock gate's latch takes it. With this change the 640 MHz walk at ss (build/finepath/r3_finepath_ss) switched every step at 543 to 562 ps (739 to 758 ps for h = 0 down-steps), with no runt pulse, an early margin of 348 ps and a late margin of 23 ps.

## Walks of this version

Every row of the finepath and finepath_half testbenches is met at tt, ss and ff (schematic, load_pick 0). Gate edges are times after the earlier candidate tap's fall for the h = 1 steps, and the h = 0 down-steps land T/8 later. The runs marked tanh use the tap sources of the note on testbench length, the others the pulse sources.

| run | mode | corner | taps | gate edges | runts | early margin | late margin |
|---|---|---|---|---|---|---|---|
| build/finepath/r3_finepath_tt | 640 MHz | tt | pulse | 390 to 403 ps | 0 | 195 ps | 183 ps |
| build/finepath/r3_finepath_ss | 640 MHz | ss | pulse | 543 to 563 ps | 0 | 348 ps | 23 ps |
| build/tapmux/fast_finepath_tt | 640 MHz | tt | tanh | 390 to 410 ps | 0 | 195 ps | 177 ps |
| build/tapmux/fast_finepath_ss | 640 MHz | ss | tanh | 545 to 566 ps | 0 | 350 ps | 20 ps |
| build/tapmux/fast_finepath_ff | 640 MHz | ff | tanh | 287 to 305 ps | 0 | 92 ps | 286 ps |
| build/tapmux/half_ss | 320 MHz | ss | pulse | 979 to 1005 ps | 0 | 588 ps | 170 ps |
| build/tapmux/half_ff | 320 MHz | ff | pulse | 538 to 578 ps | 0 | 147 ps | 594 ps |
| build/tapmux/fast2_half_tt | 320 MHz | tt | tanh | 719 to 740 ps | 0 | 328 ps | 432 ps |
| build/tapmux/fast2_half_ss | 320 MHz | ss | tanh | 971 to 1004 ps | 0 | 580 ps | 168 ps |
| build/tapmux/fast2_half_ff | 320 MHz | ff | tanh | 541 to 568 ps | 0 | 151 ps | 609 ps |

At 320 MHz the slow branch holds the loading edge back by about 330 ps at tt, so the gates land well inside the window of 391 to 1563 ps at every corner. The tight spot is the 640 MHz walk at ss, where the h = 0 down-steps leave about 20 ps before T/2.

The last edge that can load is now about one period after the strobe falls. At divide by 8 with load_pick 1 that is the start of the next 40 MHz cycle, when the logic changes the selects, so that case needs a run with load_pick 1 at 320 MHz. The testbenches use load_pick 0 only. The walk also meets the strobe at only the eight loading-edge positions of mux A's taps, T/8 apart, and does not sweep the strobe's phase in finer steps.

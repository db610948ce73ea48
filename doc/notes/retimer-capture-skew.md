# Retimer capture edge too close to the counter edge

The plan expects the code-0 fine edge to trail the counter's edge by about T/4, with 9T/32 as the centre of the capture window. That holds only if the counter path and the fine path have about the same insertion delay. They do not. In the first version the selected phase reached the retimer flops about 630 ps after tap 6 at tt, while the fine path was taken as 250 ps, so the code-0 capture edge came only 27 ps after the data at tt and would have failed at ss.

Taking the phases from the first inverter after each flop and dropping one inverter after the retimer mux saved little for phase 0, which still passes the mode mux. The data now arrives 646 ps after tap 6 at tt and 923 ps at ss. The fix is in the retimer's fine clock, which passes through a chain of nine small inverters, so the flops capture about 350 ps after clk_fine at tt instead of about 110 ps with a plain two-inverter buffer. The skew from data to capture edge is now 256, 402 and 491 ps at ss, tt and ff (schematic, retimer testbench, 250 ps fine insertion). The code-7 edge keeps 9T/16 minus the skew before the next counter edge, so the window is nearly centred. The chain does not scale with the period, which is harmless at 320 MHz because the window is twice as wide there (skew 607 to 866 ps).

If the fine path's insertion turns out far from 250 ps, the skew moves by the same amount, and the chain length should be revisited with the retimer testbench (parameter ins).

# PFD start flop released UP too late

In the first version the start flop shared fb_clk with the DN flop. After the first fb edge it took the flop, the reset gate and the re-arming of UP's input node about 200 ps at tt to release UP, so with the line 100 ps short UP missed the next ref edge. DN then stayed high for a whole period (start_ok = 0 in the pfd testbench, tt, schematic).

We now clock the start flop after one inverter and the UP and DN flops after five, so the release has about four gate delays of head start. ref_b carries a dummy inverter and a dummy flop to keep both input paths at the same load. The start case now gives a dn lead of 107 ps at tt and 123 ps at ss.

# Sampler window read on the first cycle after the operating point

To keep each bisection run short, the window deck first raised the strobe 0.2 T after the first tap 0 edge and read the outputs at 1.9 T. At ss the search stopped with "early does not change inside its search bracket": early read 0 even with tap 8 320 ps early. In that first cycle the master opened only 40 ps before it closed (2201 ps and 2243 ps), because the latches started from the operating point, so the first sampling edge kept the state of the operating point. At tt the same timing gave an early edge 20 ps off.

The strobe now rises at 0.8 T, after one whole tap 0 cycle, and the outputs are read at 2.9 T. At ss the search now finds early set from 150 ps early (bracket -150 ps to -145 ps). At tt the deck agrees with a run that strobes at 2.8 T and reads at 4.9 T, as the sampler bench does: early is set at -100 ps and not at -95 ps, late at 75 ps and not at 70 ps. Because the runs grew by half a period, the search reads a bracket end only when no halving step has read it, which keeps a search at six runs a side.

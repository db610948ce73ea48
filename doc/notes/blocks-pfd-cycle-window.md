# PFD pulses taken from the cycle before at ss

The PFD deck looked for the up and dn pulses of cycle k from half a period before the ref source edge of that cycle. At ss the first run stopped with "up and dn do not overlap in cycle 3". The PFD takes about 630 ps from its input edge to the start of its pulses at ss, so the window opened while the up pulse of cycle 2 was still to come, and up and dn were read from different cycles.

The input edges are still found from half a period before the source edge, and the pulses are now searched from the earlier of the two input edges, which no pulse of the same cycle can precede. The run also ends a full period after the last measured ref edge, because at ss the pulses of that cycle end 1.09 ns after its source edge. At ss, zero offset now reads an overlap of 291 ps in both measured cycles (pfd_timing.sp at ss, offset 0).

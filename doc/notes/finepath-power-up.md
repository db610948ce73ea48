# One-hot select flops could power up in any state

With the enables registered one-hot, the flops start in any state, and the loading clock comes from out_a, which needs exactly one gate of mux A on. In a dev run of the 640 MHz testbench at ff (build/finepath/dev/p4ff) every gate of both muxes came up on, and in the 320 MHz run at tt (build/finepath/dev/p4h) three gates of each mux came up on. out_a was then a mix of several taps, the loading clock did not run cleanly, and no step ever loaded (14 runt pulses at 320 MHz). Both runs already had a pseudo-nMOS detector that turned on the tap 8 gate of mux A when no other gate was on, which covers only the case with no gate on.

tap_mux now has a reset_n port, wired to the core's reset_n, and the detector is gone. Reset sets the flops to code 0 (taps 0 and 8), which is also the code the logic holds in reset. Reset must also hold the flop clock off. In the first try (build/finepath/dev/p8) the clock gate's latch came up enabled, the slaves were open, and the minimum-size reset devices lost against the slave gates, so the flops kept a mix of codes and nothing loaded. Reset now also forces the clock gate's enable low, and the reset devices are 0.84 um so that they beat the keepers.

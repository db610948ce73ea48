# Default parameters in a deck body override the runner's

The first line deck body kept a `.param` line with default values for vc, per and the run length. run_deck writes its own `.param` lines above the body, and ngspice takes the last definition, so every run used the defaults. A 3.2 ns clock ran at the default 1.5625 ns, and the traced delays jumped between 26 ps and 1824 ps from one edge to the next (tt, band 0 at 0.9 V).

The bodies in benches/blocks/ now define no parameter that the C++ passes. A value that the control section needs is taken from the passed parameter with `.csparam`.

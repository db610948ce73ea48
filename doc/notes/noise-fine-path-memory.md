# Noise bench: the fine path carries a shift into the next flights

The kick runs up to build/noise/ss4 read the tap buffer and mux kicks in flights that also carried cell
and reference kicks, and took each edge's baseline from a quiet flight every tenth. Both assumed that a
flight forgets the one before. The fine path does not. The interpolator's mix node does not settle within
a period at ss, so an edge that moves in one flight moves the clk_fine edges of the next few flights too.

We measured this by running copies of the ss4 code 9 deck with and without kicks and taking the difference
flight by flight (build/noise/exp1, runs A and B, schematic, ngspice directly with the run's own start-up
file). Before the first kick the two runs agree to within 0.01 ps, so this reading has no numerical floor
to speak of. Shifts of clk_fine per kick:

| kick | flight of the kick (ps) | next (ps) | second (ps) | third (ps) |
|---|---|---|---|---|
| tap4a, 0.5 fC, 148 ps before its crossing | -6.63 | -3.10 | -1.20 | -0.46 |
| tap4a, 2 fC, same offset | -23.41 | -14.79 | -5.73 | -2.15 |
| out_a, 0.5 fC, 150 ps before its crossing | -6.95 | -3.81 | -1.55 | -0.62 |
| op3, 2 fC, 100 ps before its crossing | -44.44 | -30.71 | -12.87 | -4.67 |

After the first carried flight each flight keeps about 0.4 of the one before. The 2 fC tap4a kick reads
12% short of four times the 0.5 fC one in its own flight and 20% long in the next, so the fine-path kicks
must stay at a few ps. The taps themselves keep less than 3% of a shift.

This explains the old readings. A 2 fC cell kick moved clk_fine by about 44 ps and left 31 ps in the next
flight, which carried a 0.5 fC tap4a kick, and the whole 31 ps was booked to tap4a. That is the
-166 ps/fC of build/noise/ss3 against -24 ps/fC read at tap4a itself.

A second, slower memory sits in the interpolator. With half_rate low, XMn_half is off and the bottom plate
of XChalf (half_cap) floats. It follows mix below ground, where only the off nfet's junction and channel
hold it, so its level drifts over many flights. In an unkicked copy of the build/noise/s6_ss1 code 8 deck
(build/noise/tapbuf/orig, run d_base) its minimum went from -0.60 V in flight 5 to -0.41 V in flight 55.
Twenty flights of reference and cell kicks left clk_fine 0.16 ps off once the fast memory had died out,
and that offset fell by only about 0.005 ps per flight (run d_line against d_base).

## Fix

The bench now gives every fine-path kick a flight of its own, followed by an unkicked readout flight, and
ends each node's block with unkicked flights before a quiet one. The decay per flight is read from one
tap4a kick followed by five unkicked flights. The reference and cell kicks, which are read at the taps,
move to flights after the fine-path blocks, and the cells no longer share flights with the reference. The
sensitivity of a fine-path node then has the shift of its own flight and the carry into the next, and the
later flights are summed as a geometric series.

The floating half_cap was a fault of the interpolator, not of the bench. The interpolator now switches
its half-rate capacitor through a transmission gate and holds the capacitor's node at vss at 640 MHz (note
"Interpolator: the half-rate capacitor's plate floated at 640 MHz"). The runs above are on the interpolator
before that fix.

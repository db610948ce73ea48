# Noise bench: edges paired with the wrong flight

The first kick plan took each signal's nominal delay as its first crossing after the clk_in edge, within a
period. The fine path is slower than that suggests. At ss, out_a crosses 235 ps after tap4c and clk_fine
crosses about 2.1 ns after the clk_in edge that started its flight (build/noise/try2, lock run 3), so
clk_fine, mix and fine were read one flight early while tap 4 was read in the right flight. The shift of tap 4
caused by a reference or cell kick would then have been subtracted from the wrong clk_fine edge.

Each signal now names the signal whose edge causes it (clk_in, mid_p, ref_p, tap0c, tap2c, tap4a, out_a,
mix, fine, drv_mid, clk_fine, and the cells in order), and its nominal delay is its first crossing after
that edge, less 30 ps for pairs that switch together. Nominal delays may then exceed a period (tap8c and
clk_fine do), and every reading of one flight follows a single edge from clk_in to clk_fine.

The same run showed that out_a and tap4a do not reach either rail at ss (out_a swings from 0.16 V to
1.48 V in build/noise/try5). The kick window is therefore set from 10% and 90% of each node's own swing
rather than of the supply.

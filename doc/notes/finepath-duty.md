# Fine output duty cycle of 57%

With 1.2 um pfets in the interpolator input stages, the mixing node rose more slowly than it fell, and clk_fine was high for 56 to 57% of the period at every code (finepath testbench, tt, schematic). The pfets were widened to 2.0 um at L = 0.3 um, which balances the two edges at the mixing node. Duty at the output is now about 48% at all three corners.

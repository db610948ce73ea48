# Line bench paired the wrong edges

The first bench measured tap 8's second rising edge against tap 0's second rising edge, counting from the start of the run. At 640 MHz this gave 3258 ps for a line of about 1700 ps (tt, band 0, vctrl = 1.3 V). The first pulse after the operating point travels about 50 ps slower per cell on its rising edge than on its falling edge, so it shrank along the line and died in cell 8, and from there the count was one edge off.

The bench now walks the line cell by cell. It takes a tap 0 edge after the start and, for each tap k, the first edge of tap k after the edge found on tap k-1. This is unambiguous as long as a cell is shorter than half a clock period, which the bench's choice of clock period keeps true.

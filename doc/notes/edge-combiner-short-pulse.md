# Edge combiner: set pulse too short at ff 85 °C and 1.71 V

With a three-inverter delay chain in each edge detector, clk_fine's duty at ff, 85 °C and 1.71 V was 48.97%, the lowest of the corners, while tt gave 50.12% (private block testbench, build/combiner/v1).

## Cause

set_b stayed below vdd/2 for about 100 ps there and fell only to 0.07 V, because the edge NAND's two-high stack falls slowly into the set pfet's gate. out was still far from the rail when set_b came back up, and the keeper's 0.42 µm pfet took it the rest of the way (it passed 1.62 V about 640 ps after set_b fell). The driver's first stage switched on that slow tail, so clk_fine rose late. A stronger, 0.15 µm long keeper made it worse (39.2% duty, build/combiner/k1), since its nfet fought the set pfet until the keeper's own inverter tripped and out was near 1 V when the pulse ended.

Ending each pulse from the latch state, with the detector's NAND armed by out or its complement, has the same fault. The pulse stops as soon as the keeper's inverter trips, which leaves out near mid-rail (1.27 V at tt).

## Fix

The chain has five minimum inverters, so the pulse lasts 190 to 200 ps at ff and about 400 ps at ss −40 °C. out reaches the rail while set_b or reset_b is still low at every corner, and the keeper (0.42 µm wide, 0.3 µm long) only holds it. The pulse stays well inside the 684 ps between the two inputs after a one-step code change at 640 MHz.

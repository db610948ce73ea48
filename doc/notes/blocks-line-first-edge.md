# Line delay from the first edge after the operating point

The first line deck traced the first rising edge after the operating point through taps 0 to 8. At tt and 0.9 V it read 1836 ps in band 0 and 3173 ps in band 7. A line clocked at its own delay for fifteen cycles settles at 1646 ps and 3248 ps, so the first edge was 12% long in band 0 and 2% short in band 7 (line_delay.sp at tt, one line, band 0 and band 7).

Two things start at rest in the operating point. A band capacitor whose switch is off has its switch node at 0 V, and on the first falling edge of its cell output that node is pulled below ground until the junction clamps it, so the capacitor loads the cell fully for that one edge. The bias nodes and the cells' virtual rails also start from their resting values and take a few nanoseconds to reach their switching average.

The deck now clocks the line at twice the expected delay and traces the second rising edge. At tt and 0.9 V that gives 1638 ps and 3238 ps, 0.5% and 0.3% short of the line clocked at its own delay. Waiting for the third edge closes the gap to 1 ps but makes every run 60% longer, and the line is already the largest part of the characterisation time.

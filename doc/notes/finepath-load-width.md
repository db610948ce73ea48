# A load pulse one period wide can miss the loading edge

In the code walk, one step was taken a whole step late. Its load pulse rose 150 ps before the loading edge, which is less than the setup time through the enable gate, the master gate and the master inverter. The pulse then fell before the next edge, so that edge did not load either. A pulse exactly T wide holds one edge, but that edge may sit inside the setup or hold window.

The enable and master gates were widened to shorten the setup time. The testbench now holds load high for 1.5 T, so at least one edge always loads cleanly (a second load of the same value is harmless). The divider's load pulse should be at least T plus the flop's setup and hold, and 1.5 T is what was simulated.

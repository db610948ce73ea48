# A load pulse one period wide can miss the loading edge

In the code walk, one step was taken a whole step late. Its load pulse rose 150 ps before the loading edge, which is less than the setup time through the enable gate, the master gate and the master inverter. The pulse then fell before the next edge, so that edge did not load either. A pulse exactly T wide holds one edge, but that edge may sit inside the setup or hold window.

The select flops therefore need a load of at least T plus setup and hold, and 1.5 T is what we simulate. The divider's load is one registered state, exactly T wide, and the retimer latches its selects with the same strobe. The retimer's load_pick rules were derived for a T-wide strobe, and stretching it by half a period moves the pick-0 load into state 5, which is a bad state for the up carry from 4 to 5 and the down carries from 5 to 4 and 12 to 11.

We stretch the strobe inside tap_mux instead. Latches sample load at every edge of ld1, and the clock gate's enable for a loading edge is load as it was half a period and one period before that edge. The samples are half a period apart, so a T-wide strobe always has one sample well inside it, and the strobe acts as a 1.5 T strobe for the tap mux alone. A second load of the same value is harmless.

The finepath testbenches take the strobe from the real johnson_divider, clocked from a tap 6 buffer, and count steps whose gates never change (unloaded_steps).

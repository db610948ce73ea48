# Early window delay kicked by the clock

The first early delay was a single long-channel inverter (L = 0.5 um) driving the early flop. Through the open pass gate the master clock coupled onto that weak node and pushed it above 2.1 V and back, so the early decision followed the clock edge rather than tap 8.

The delay is now two plain inverters, the first with a minimum PMOS whose rise on tap 8 rising sets the delay, and the second drives the flop. Series devices (always-on transistors) in the first stage gave early windows of 190 to 130 ps and were removed.

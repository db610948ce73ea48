# Select flops raced through on the falling clock

The six select flops first shared one clkb net driven by the sharpening inverter and one clk net driven from clkb. With 24 transmission-gate gates on each net, clk lagged clkb by about 95 ps. While both were high, the master and slave gates were on together, and new data passed straight to q on the falling clock edge, half a period early. Each flop now makes its own clkb from clk with a small inverter, so the skew is about 20 ps and the master-slave pair no longer opens at once.

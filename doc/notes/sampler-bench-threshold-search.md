# Threshold search in the sampler bench

The sampler bench first found vlow and vhigh with a DC sweep of vctrl. With the bandgap references in place the sweep fell back on gmin stepping at nearly every point under signoff (about 280 times in one run), took 30 s instead of 3 s, and at ss -40 °C one step ended in "Error: inf, -inf out of range" inside the body source of a kit xhigh_po resistor. signoff voids a run on any ngspice error, so both threshold rows read as not measured. The same deck converged cleanly when we ran ngspice by hand, because signoff's start-up file selects the HSPICE compatibility mode (ngbehavior=hsa), and only in that mode does the sweep struggle. Dev runs of the sampler must use the same mode.

The search is now two transients with every tap held low. The tap sources get their first edge moved a second out (param quiet), which also keeps their breakpoints out of the run. Without that, the pulse breakpoints held the time step near 20 ps and a 750 ns ramp cost 35000 points.

1. vctrl ramps from 0.2 to 1.6 V and back in 2.8 µs each way. Each output must flip exactly once each way, and the middle of the up and down crossings locates the flip.
2. A ramp 20 times slower covers 60 mV around that point, up and back. The threshold is the mean of the two crossings, which cancels the comparator's delay (the crossings are 3 to 7 mV apart).

Every measure starts from -1. A search that finds no flip adds to errors and prints no vlow_v or vhigh_v, so the row fails instead of reading a stale value. With vhigh's reference input tied to vdd in a patched copy of the netlist, the run printed errors = 4, no vhigh_v, and the meas failures that signoff treats as a void run.

At ss -40 °C the transient search gives 0.548 and 1.206 V, within 1 mV of the DC sweep run by hand in the default mode (0.547 and 1.206 V). The searches take about 6 s of the run.

To keep the whole bench short at six runs a corner, the cases other than case 0 strobe every 6 periods instead of 16 (case 0 keeps 16 for the power figure), the first strobe comes 0.8 periods in, and the window edges are bisected five times from a ±240 ps bracket instead of 23 runs in 20 ps steps. The bench takes about 2 minutes a run at tt, against 3.5 before, and the window edges come out to 7.5 ps instead of 20 ps.

# vlow and vhigh from a sweep after the window runs

The window deck first ended with a DC sweep of vctrl from 0.2 V to 1.6 V for the comparator thresholds. With the bandgap reference in phase_sampler, that sweep read vlow crossing twice near 0.21 V and vhigh never crossing (tt). A second try printed ref_high at 1.73 V for vctrl at 0.2 V and 2.89 V for 1.6 V, above the 1.8 V supply. The sweep started from the last state of the window transients, and those operating points were not solutions of the circuit. The same sweep in a fresh deck gives ref_high at 1.210 V and vlow at 0.550 V.

Each DC point also took about 200 Newton iterations, against some 50 before the reference was added. A transient ramp of vctrl with the clocks stopped was no cheaper, because the run kept time steps of about 16 ps with nothing moving (3678 points in 60 ns).

The thresholds now come from sampler_threshold.sp, a deck of its own. It sweeps 0.2 V to 1.6 V in 0.1 V steps and then three times around each crossing, each sweep five times finer, to 0.8 mV. The finest sweep must hold a single crossing. At tt it reads vlow 0.552 V and vhigh 1.215 V (sampler_threshold.sp at tt). The sweeps still take 20 s to 35 s a corner, which comes from the reference's convergence and not from the count of points.

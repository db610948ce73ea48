# Pump bench spent a third of its time on the AC op

The pump bench took about 4.5 minutes of CPU a run at tt, and up to 14 minutes at ff and 85 C. With `rusage` after each analysis (tt, 85 C) the split was 55 s for the 18-point DC sweep, 223 s for the 2 ps transient behind the pfd, 14 s for the presets and 110 s for the one-point AC run of the loop filter. The AC op was made with the pfd part powered again, so it failed gmin and source stepping and fell back to ngspice's transient op, the same trap that the DC sweep avoids by holding vdd_pfd at 0 V.

The bench now sets vdd_pfd back to 0 V before the AC run. The loop filter has no pin on that supply, so loop_filter_pf and loop_filter_half_pf do not move. The net-charge transient also stops at 34.8 ns, 0.2 ns after its window, in place of 36 ns.

The 2 ps step of that transient is what the run time is made of, and it stays. A trial with a 10 ps step (tt, 85 C) moved net_ps_500mv from 3.08 to -0.40 ps and the 900 and 1300 mV points by about 5 ps, because the up and down pulses are then too coarsely sampled for the charge integral.

With signoff sim at tt, all 105 figures at -40 C and 104 of them at 85 C print exactly as before. loop_filter_pf at 85 C went from 0.3784 to 0.3818 pF, because the transient fallback had left the half-rate nodes of the filter away from their DC levels. The new value comes from a converged op. A wall time of 280 s at 85 C fell to 249 s, and the run at -40 C stayed at about 250 s, so the tt saving is small. The larger saving is expected at ff, where each fallback op took about 200 s, but ff has not been rerun.

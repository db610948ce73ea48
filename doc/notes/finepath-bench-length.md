# The divider-driven walk was too long to run

With the load strobe from the real johnson_divider, a step can only be taken once per 40 MHz cycle. At divide by 16 the 32 steps of the walk take about 800 ns at 640 MHz, and a dev run of the first three steps ran at about 4 s per simulated ns at tt (build/finepath/dev/t1), so the whole walk would have taken close to an hour per corner.

In the 640 MHz testbench the divider now runs at divide by 8 (its own half_rate input is tied high), so a step takes 8 periods and the walk about 410 ns. The load is still one registered state clocked from tap 6, so its width and its timing from the tap 6 edge do not change with the ratio. The time step is T/50, the least a delay reading allows, which also cut the run time by about 40% (build/finepath/dev/dt50 against sp0). The 640 MHz testbench then took about 20 minutes at tt, ss or ff, and the 320 MHz one 17 to 29 minutes.

The per-code delays, duty and DNL now come from the walk itself, read a few periods after each load on the way up, so the testbench runs one transient only.

## Tap edges without breakpoints

Six such runs were still too long for CI, so we looked at where the time goes. With `rusage` after the first 60 ns of the 320 MHz walk at tt (a private copy of the deck, build/tapmux/prof), ngspice took 2271 time points, 118 a period, and 10607 iterations in 89 s, 60 s of which was device loading. The nine tap sources were pulses with 40 ps edges, which put 36 breakpoints into every period. At each one ngspice takes a first-order step and cuts the next step to a tenth of the gap, so most points were spent climbing back from those cuts.

The taps now come from tanh shapes, vdd/2 (1 - tanh(K sin(2 pi (t - t0)/T))), with K set for the 32 ps 10-90% time of the old ramps and the same mid-point crossings. Each source is held high until a quarter period before its first fall, as the pulse was, so tap 6 gives the divider the same first edge. The same 60 ns then took 1071 points (56 a period, close to the T/50 ceiling) and 6080 iterations in 39 s. A ceiling of T/25 saved only another 7%, with three times as many rejected points.

Note that ngspice pastes a `{...}` expression into a B source as bare text, so `time - {200p+20p}` reads as `time - 200p + 20p`. Every such expression in the source lines is wrapped in parentheses.

At 640 MHz the walks give the same picture as before. Margins move by at most 6 ps and the code delays by 0.6 to 5.4 ps, while runts, unloaded steps and rising edges do not change.

At 320 MHz the T/50 ceiling is 62.5 ps, and without the breakpoints that alone is too coarse for edges of 30 to 50 ps. The first tanh walk at ss (build/tapmux/fast_half_ss) moved the code delays by -6 to +15 ps and the late margin by -21 ps against the pulse walk (build/tapmux/half_ss), and step_err_max_ps went from 11.3 to 25.2 ps. We checked this on the first 40 ns at ss (private decks, build/tapmux/prof/chk_*), reading ten clk_fine rises and one gate edge against a run with a 15.6 ps ceiling:

| taps, ceiling | time points | iterations | error of the edges |
|---|---|---|---|
| pulse, T/50 | 1466 | 6172 | -2.7 to +5.3 ps |
| tanh, T/50 | 696 | 3591 | +1.1 to +23.1 ps |
| tanh, 31.25 ps | 1301 | 5400 | -0.5 to +8.3 ps |
| tanh, 15.6 ps | 2578 | 9344 | reference |

The pulse walk was right only because its breakpoints kept the steps short. The 320 MHz testbench now has a ceiling of 31.25 ps, the same as at 640 MHz, and keeps T/50 for the reading grid. It then runs about as long as with pulses, so the gain is at 640 MHz only, but both testbenches now read their edges equally well.

Note that the power figures average the supply current on the T/50 reading grid, which samples the driver's current spikes coarsely. Between the pulse and tanh walks at 320 MHz they moved by up to 25% (power_driver_uw at ff), so they are rough, and no row uses them.

| testbench, corner | pulse taps, run and wall time | tanh taps, run, wall and CPU time | early margin | late margin |
|---|---|---|---|---|
| 640 MHz, tt | build/finepath/r3_finepath_tt, 19 min 45 s | build/tapmux/fast_finepath_tt, 9 min 48 s, 9 min 34 s | 194.9 / 195.2 ps | 182.6 / 177.1 ps |
| 640 MHz, ss | build/finepath/r3_finepath_ss, 19 min 7 s | build/tapmux/fast_finepath_ss, 9 min 1 s, 8 min 25 s | 348.1 / 349.9 ps | 23.0 / 19.9 ps |
| 640 MHz, ff | not run on this tap_mux | build/tapmux/fast_finepath_ff, 12 min 7 s, 11 min 26 s | 91.6 ps | 286.1 ps |
| 320 MHz, tt | not run on this tap_mux | build/tapmux/fast2_half_tt, 17 min 29 s, 17 min 25 s | 328.3 ps | 431.6 ps |
| 320 MHz, ss | build/tapmux/half_ss, 16 min 57 s | build/tapmux/fast2_half_ss, 17 min 1 s, 16 min 44 s | 588.5 / 580.4 ps | 170.2 / 168.2 ps |
| 320 MHz, ff | build/tapmux/half_ff, 21 min 14 s | build/tapmux/fast2_half_ff, 19 min 33 s, 19 min 11 s | 147.4 / 150.7 ps | 593.8 / 608.6 ps |

CPU times are read from ps every 5 s while the run went, wall times from the run folder, with one core a run and a load of 5 to 8 on the machine. At 320 MHz the code delays moved by -0.7 to +6.5 ps at ss and +0.6 to +11 ps at ff against the pulse walks.

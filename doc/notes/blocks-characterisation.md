# Block characterisation for the loop model

characterise() in meas/characterise.cpp measures the blocks of the loop at the corner of the bench that calls it, and fills the BlockParams that the loop model reads. It runs the deck bodies in benches/blocks/ through run_deck, one ngspice process at a time, with the corner's header and netlists, and it writes the result to blocks.txt in the run folder. Every figure is simulated in that call, on the corner's transistors. A deck that fails, a figure that is missing and a figure that makes no sense (a negative current, a band faster than the band below, a window that misses zero offset) all stop it with a MeasError that names the deck.

The C++ owns the search settings and the fits, and passes the settings to each body as `.param` lines. A body therefore defines none of those parameters itself (see blocks-body-params.md).

## Decks

| deck | blocks and load | figures | runs |
|---|---|---|---|
| line_delay.sp | ref_buffer, line_bias and dll_line, every tap copy loaded as in the core, one deck a band | line_delay for 8 bands at 12 vctrl points, and the pulse-loss limits and floors where a bench asks for them | 14 to 15 transients a band, or 24 to 31 with the loss runs (tt) |
| pump_current.sp | three line_bias and charge_pump pairs: up held on, dn held on, both on the dump | bias_current, pump_up, pump_down | one DC sweep |
| pump_hold.sp | line_bias, charge_pump and loop_filter, dn held from 0.9 V at 640 MHz | hold_conductance, plate_clamp | one transient of 100 ns |
| benches/bias_step.sp | the bias step bench as it stands | bias_tau (its tau_ns) | one |
| filter.sp | loop_filter with half_rate low and high, biased at 0.9 V | filter_full, filter_half | one AC point at 1 MHz |
| pfd_timing.sp | pfd driving charge_pump, which line_bias feeds at 0.9 V, clocks through tap buffers | pfd_reset, pfd_dead_zone | one transient per offset, five or more |
| sampler_window.sp | phase_sampler, taps through tap buffers at 640 MHz | window_late, window_early, aperture | 12 transients |
| sampler_threshold.sp | phase_sampler with the taps at rest | vlow, vhigh | seven DC sweeps |
| init_preset.sp | bias_init on loop_filter, half_rate low | vtop, vcal, tau_init, tau_cal | one transient |

## Line

The vctrl grid is 0.2 and 0.4 V, the pump's window from 0.5 V to 1.3 V in 0.1 V steps, and 1.4 V. Below the window line_bias steers its floor current into the starving bias, so the delay there does not follow the window's trend. At ff, for example, band 0 takes 16.8 ns at 0.5 V and 8.3 ns at 0.4 V.

One line is simulated, and the control section walks the bands with the band pins and the grid from the top down with `alter`, so the deck is expanded once. A first deck with eight lines took 57 s of CPU for one vctrl point, because the cost of a time step grows faster than the circuit. One line run band after band covers the same point in about 10 s.

Each run clocks the line at twice the delay we expect and traces the second rising edge of tap 0 cell by cell to tap 8. The first edge after the operating point is up to 12% off (blocks-line-first-edge.md). The second edge reads 0.3% to 0.5% short of a line clocked at its own delay, which is the locked condition, and the maximum time step of a fortieth of the delay adds about 0.2% back. The expected delay comes from the two bands below at the same point, or in band 0 from the two points above. A delay outside 0.74 to 1.33 times the expectation is run again with the measured value, so band 0 usually takes one or two extra runs.

## Pump and bias

One DC sweep from 0.2 V to 1.4 V in 0.1 V steps drives vctrl of all three pairs. Zero-volt sources read the current that the pump pushes into vctrl or pulls out of it, and the current that line_bias sinks from the pump's ipump. The C++ picks the grid points out of the sweep by value. Every current must be positive, including the leakage at 0.2 V.

## PFD

fb leads ref by 150 ps for the first two cycles, so the PFD starts as it does with a short line, and then sits at the offset under test. The deck prints the input and output crossings of cycles 3 and 4, and the C++ takes the input error, the net pulse (up minus dn) and the overlap of up and dn, which must agree between the two cycles to 1 ps. pfd_reset is the overlap at zero offset.

The gain of the net pulse comes from runs at -30 ps and +30 ps. Probes at -3 and +3 ps, then 6, 12 and 24 ps, follow until both signs of one magnitude move the net pulse within 25% of gain times the change in error. The dead zone is 0 when the 3 ps probes pass, and otherwise the magnitude that passed.

## Phase sampler

Tap k runs k/8 of a period after tap 0, and tap 8 is moved by the search. The strobe rises after the first tap 0 cycle and the outputs are read 2.9 periods in (blocks-sampler-first-strobe.md). late is searched in 0 to 320 ps and early in -320 to 0 ps by halving down to 5 ps, and each window is the middle of its final bracket. The aperture is half the wider final bracket, which is a bound from the same runs and not a noise figure: no run read an output between the rails.

vlow and vhigh come from a deck of their own (blocks-sampler-thresholds.md), with a 0.1 V sweep and three finer sweeps around each crossing down to 0.8 mV.

## bias_init and filter

init steps high with vctrl starting at 0.5 V, and cal_hold with vctrl at 1.3 V, each on its own loop filter. The preset is the value at the end of the 600 ns run, which must not move by more than 0.5% of the step over its last fifth. The time constant is the area between the response and an ideal step divided by the step, the same measure as bias_tau. The response is not exponential, because the plates of the unused half-rate capacitors float on their off switches. On the falling cal_hold step they are pulled below ground until the switch junctions conduct, which leaves a slow tail. The area gives an equivalent first-order value.

The filter figures are the capacitance of loop_filter alone. The 10 fF wire estimate on vctrl and the gates of the pump, line_bias and sampler are not in them.

## Results

One call of characterise() at each corner, run by signoff sim on the schematic netlists of this revision. The pump and the sampler were being changed while these runs were made, so their figures will move.

| figure | tt | ss | ff |
|---|---|---|---|
| line delay, band 0 at 0.5 / 0.9 / 1.3 V (ps) | 6982 / 1648 / 1002 | 4606 / 1619 / 1139 | 16803 / 1831 / 931 |
| line delay, band 7 at 0.5 / 0.9 / 1.3 V (ps) | 14143 / 3266 / 1925 | 10515 / 3515 / 2399 | 30192 / 3296 / 1639 |
| bias current at 0.5 / 0.9 / 1.3 V (µA) | 3.60 / 19.90 / 36.42 | 4.38 / 18.41 / 32.58 | 2.08 / 21.54 / 41.25 |
| pump up at 0.5 / 0.9 / 1.3 V (µA) | 3.68 / 20.04 / 36.10 | 4.46 / 18.52 / 31.66 | 2.14 / 21.71 / 41.12 |
| pump down at 0.5 / 0.9 / 1.3 V (µA) | 3.68 / 20.04 / 36.15 | 4.46 / 18.52 / 31.93 | 2.14 / 21.71 / 41.13 |
| bias_tau (ns) | 5.22 | 6.68 | 4.05 |
| filter_full / filter_half (pF) | 0.327 / 0.627 | 0.373 / 0.717 | 0.284 / 0.544 |
| pfd_reset (ps) | 220.0 | 290.6 | 167.3 |
| pfd_dead_zone (ps) | 0 | 0 | 0 |
| window_late / window_early (ps) | 72.5 / 97.5 | 87.5 / 147.5 | 62.5 / 62.5 |
| aperture, bound (ps) | 2.5 | 2.5 | 2.5 |
| vlow / vhigh (V) | 0.552 / 1.215 | 0.547 / 1.206 | 0.552 / 1.216 |
| vtop / vcal (V) | 1.227 / 0.902 | 1.166 / 0.858 | 1.289 / 0.946 |
| tau_init / tau_cal (ns) | 23.2 / 36.9 | 30.4 / 49.3 | 19.0 / 28.8 |

## Run time

The call runs about ten times in CI, so it is held to about 4 CPU-minutes at ss. These are the CPU times of the runs above, made three corners at a time on a shared machine, so they read high.

| deck | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| line_delay | 97 | 91 | 136 |
| pump_current | 8 | 6 | 7 |
| bias_step | 31 | 30 | 29 |
| pfd_timing, all runs | 14 | 14 | 15 |
| sampler_window | 29 | 28 | 32 |
| sampler_threshold | 22 | 19 | 32 |
| filter and init_preset | 2 | 2 | 2 |
| whole call | 202 | 188 | 254 |

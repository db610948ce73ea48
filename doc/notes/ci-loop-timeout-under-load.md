# Loop bench timed out on a loaded machine

In a clean-clone CI run started while three other ngspice runs were going on the same 8 cores, the
half-rate loop bench at ff was still in its transient 38 minutes after it started: 8 minutes of
characterisation and more than 29 minutes of CPU in the 284 ns deck. The bench's 40-minute time-out would
have voided lock_half_rate and static_error_half_rate at ff, both rows met before. The CPU time per
simulated ns roughly doubles when every core is busy, and CI itself fills every core.

The loop, loop_half and loop_gap benches now get 60 minutes before signoff stops them. Nothing in the
benches or the rows changed. The real cure is a shorter half-rate run, which belongs with the CI time work
(ci_time, pending).

# Pump bench: its transients left CI

The pump bench ran six times in CI (tt, ss and ff at -40 and 85 C) and took about 530 s of CPU a run at tt
and 85 C, almost all of it in two transients: the net charge a cycle behind the PFD at a 2 ps step, and
bias_init's presets over 520 ns. No row reads their figures. The one pump row, pump_mismatch, comes from the
DC sweep, and the clean-clone CI run on 02fc822 started the six pump runs last, 102 to 107 minutes in, and they ended
113 to 115 minutes in.

The bench is now two decks. benches/pump.sp holds the static pumps' DC sweep over the window (currents,
mismatch, dump error, power) and the loop filter's AC run, and takes 7.5 s at tt and 85 C. Its 96 figures
are those of the single deck to the last digit (signoff sim pump at tt and 85 C, build/t_pump against
build/t_pump2). benches/pump_transient.sp holds the PFD with its three pumps and the three bias_init cases,
as a bench with no row, so signoff leaves it out of CI, and `make pump-transient` runs it at every corner and
both temperature ends.

Without the static pumps in the same deck the transient's time steps fall a little differently. At tt and
85 C (signoff sim pump_transient, build/t_pumptr, 241 s of CPU) net_ps at 0.5 / 0.9 / 1.3 V reads 18.16 /
16.88 / 8.56 ps against 18.23 / 16.95 / 8.33 ps from the single deck, and the presets, settling times,
standing current and hold drift are unchanged. `make pump-transient` at the other corners has not been run
since the split.

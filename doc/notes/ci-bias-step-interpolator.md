# Bias step deck: the interpolators and the benches that share it

The bias step deck (benches/bias_step.sp) now carries the two interpolators, since their slope stages hang
on vbn and vbp like line cells. With them, tau at tt rose from 5.2 to 5.82 ns, and the clean-clone CI run on
24556aa read 5.82 / 7.31 / 4.48 ns at tt / ss / ff.

## What failed

In that CI run the model and logic benches stopped on the bias step deck with "ngspice failed". The loop
model's characterisation runs the same deck, but those two benches listed only the loop's cells in
signoff/maadll.toml, so their netlist had no interpolator subcircuit. bandwidth_640, bandwidth_320,
cold_start, out_of_band, logic_bench and logic_cases gave no figure, and the pump_copy_half fault could not
be judged, since its row failed without the fault too.

## Fix

Both benches now list the interpolator among their cells. A private model run at tt afterwards
(build/s/model_tt) met every model row: bandwidth_640 18.8 to 23.4 MHz, bandwidth_320 13.1 to 14.9 MHz,
cold_start 3.6 µs and out_of_band 0.

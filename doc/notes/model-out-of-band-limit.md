# Low out-of-band input cut short at ff

The model bench runs an input at 0.9 times the model's lowest frequency from reset and expects cal_failed.
At ff that input is 29.8 MHz at half rate, so clk_logic runs at 3.7 MHz and the logic's 160-cycle time-out
alone takes 43 µs. The bench stops every cold start at 40 µs of simulated time, so the run ended still
trying and out_of_band_failures read 1. At tt and ss the lowest frequency is higher and the same case ends
in cal_failed inside the limit.

The fix is to give the cold-start runs a limit in clk_logic cycles (the sequence is about 270 cycles to
cal_failed) rather than in seconds. It is not in this revision, and the ff case stays on the pending list.

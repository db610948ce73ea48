# Low out-of-band input cut short at ff

The model bench runs an input at 0.9 times the model's lowest frequency from reset and expects cal_failed.
At ff that input is 29.8 MHz at half rate, so clk_logic runs at 3.7 MHz and the logic's 160-cycle time-out
alone takes 43 µs. The bench stops every cold start at 40 µs of simulated time, so the run ended still
trying and out_of_band_failures read 1. At tt and ss the lowest frequency is higher and the same case ends
in cal_failed inside the limit.

The cold-start and out-of-band runs now stop after 1000 clk_logic cycles rather than after a time. The
sequence from reset to cal_failed takes about 270 cycles (init 20, search 72, preset 16, time-out 160), so
the limit leaves almost four times that at any input frequency. With it the low input ends in cal_failed
at ff as well, and out_of_band_failures reads 0 at tt, ss and ff (`signoff sim signoff/maadll.toml model
--corner ff`, and tt, ss).

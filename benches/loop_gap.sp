* maadll locked at 640 MHz, then clk_in paused for 100 ns
.param start_offset=-100p
.param gap_start=79.84n gap_length=100n t_run=330n
.include loop_bench.inc
.end

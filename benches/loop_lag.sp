* maadll closed loop at 640 MHz, line preset 0.1 ns long (false-lock case)
.param start_offset=100p
.param gap_start=1 gap_length=1n t_run=149n
.include loop_bench.inc
.end

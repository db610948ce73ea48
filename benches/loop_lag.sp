* maadll closed loop at 640 MHz, line preset 0.1 ns long (false-lock case)
.param start_offset=100p
.include loop_bench.inc
.end

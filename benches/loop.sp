* maadll closed loop at 640 MHz, line preset 0.1 ns short
.param start_offset=-100p
.include loop_bench.inc
.end

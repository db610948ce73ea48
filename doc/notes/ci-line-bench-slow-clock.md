# Line bench ran 130 ns at 10 ps for every 0.5 V point

The line bench took about 8 minutes of CPU at each corner. Counting the time points of its 47 analyses showed that the eight 0.5 V runs made 62% of them (13058 points each, against 1349 for a 0.9 V run). At 0.5 V the bench used a 60 ns clock and ran for 100 ns after its falling edge, always with the 10 ps step, so most of each run was a quiet line.

Only the rising edge of the 0.5 V runs is used. The falling-edge delay at 0.5 V feeds no figure, since rise_fall_max_ps is taken from 0.7 V up. The 0.5 V run now holds the clock high for the whole run (a 120 ns period), reads only the rising edge, and stops 60 ns after it. That is twice the slowest line we have seen at 0.5 V (29.7 ns in band 7 at ff, from f_min_mhz = 33.7). A slower line will make f_min_mhz and the band 7 delay disappear from the output, so the row fails rather than reads short.

The 10 ps step stays in every run, and the 0.7 V to 1.3 V runs and the lock runs are unchanged.

With signoff sim the 61 figures at tt and the 59 at ss print exactly as before. At tt the run went from 487 s to 308 s of CPU, and at ss and ff the new runs took 296 s and 305 s.

Later the line bench cost 1183 s of CPU at tt in the clean-clone CI run on 02fc822, and the 0.5 V runs and their long reruns still ran to the end of their 60 ns (240 ns), although at tt the traced edge reaches tap 8 after about 8 ns. Those runs now stop at ngspice's stop condition once tap 8 passes 80% of the supply (edge_stop in benches/line_run.sp). Every one of the bench's figures at tt printed as in that CI run, from 565 s of CPU (signoff sim line at tt, build/t_line).

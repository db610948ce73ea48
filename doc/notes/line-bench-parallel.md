# Line bench as parallel short runs

The line bench used to be one deck that ran the bias sweep, 40 grid transients (eight bands by five vctrl
points from 0.5 to 1.3 V) and six lock runs one after another, about 316 s of CPU at tt in one process. It is
now the command bench `maadll_bench line`. Every grid point, every lock run and the bias sweep is a short
deck of its own, written from benches/line_run.sp with the same ref_buffer, line_bias and dll_line, the same
tap loads, supplies and clock. The 40 grid runs and the sweep go side by side first, then the six lock runs
(three in each mode) side by side. Each transient writes its taps, ref_p, ref_n and the four supply currents
with wrdata, and the figures are worked out in C++ (meas/line.cpp) with the definitions of the old deck:

- The line delay is traced cell by cell from one tap 0 edge. That is the first rising edge at 0.5 V and the
  second edge of either kind from 0.7 V up, and the falling edge is read from 0.7 V up only.
- Lock points are interpolated in 1/delay between grid points. A band with no lock point in a mode keeps -1
  there and prints nothing for it.
- The lock runs use the band whose lock point is nearest 0.9 V, at that point and 50 mV either side, with one
  Newton step on the three delays and alpha taken with 0.45 pF.
- Any other missing edge, unreadable table or failed run fails the bench.

The lock runs now last ten periods instead of eight, so that the tap spacing below gets at least four whole
cycles on the falling edge too. Every old figure is read before the eighth period, so none of them moves.

## Same figures as the old deck

Every figure the old deck printed with echo comes out under the same name. The r0 to r8, f0 to f8, skp and
skn lines of the old log were ngspice's own measure output and are gone. The table gives the largest
differences from the old deck's runs on the same circuits (build/base/line_tt, line_ss and line_ff), all
from the schematic.

| corner | new run | largest time difference | largest relative difference |
|---|---|---|---|
| tt | build/h4/line_tt2 | 0.004 ps (rise_fall_max_ps) | 0.026% (power_ref_lock640_uw) |
| ss | build/h4/line_ss2 | 0.01 ps (delay_b4_hi_ps) | 0.056% (ref_skew_lock320_ps) |
| ff | build/h4/line_ff2 | 0.01 ps (delay_b4_hi_ps) | 0.054% (tap_step_dev_lock320_ps) |

The row figures agree to the digits printed: f_max_mhz 997.171 / 878.366 / 1072.8, f_min_mhz
72.9099 / 97.8822 / 33.6805 and overlap_pct 98.1868 / 95.6205 / 99.451 at tt / ss / ff. The powers differ by
at most 0.1 µW, because the C++ mean interpolates the window's ends where ngspice's averaging starts on
the simulator's own points.

## Run time

The bench prints cpu_s (its ngspice children) and wall_s. These were taken with two workers
(MAADLL_WORKERS=2) on a machine shared with other runs, and an earlier run of each corner on a busier
machine took 8% to 16% more.

| corner | cpu_s | wall_s | old deck CPU |
|---|---|---|---|
| tt | 363 | 189 | 316 s |
| ss | 349 | 182 | 296 s |
| ff | 411 | 210 | 305 s |

The old deck's ss and ff times are from the note "Line bench ran 130 ns at 10 ps for every 0.5 V point".
The split costs CPU. Each of the 47 decks loads the kit models again and finds its own operating point,
which the old deck did once, and the lock runs are a quarter longer. With eight workers the wall time should
fall to about a minute, but what CI pays is the CPU.

## Tap spacing

tap_spacing_diff_ps is read at the 640 MHz lock point (the middle lock run). For each cycle from the fourth
tap 0 edge on that reaches tap 8 inside the run, we take the spacings tap k+1 minus tap k, average them
over the cycles, and take the largest difference between two adjacent spacings. This is done on the rising
and on the falling edges of tap0a to tap8a, and the worse of the two is printed, along with each spacing
(spacing_k0_ps to spacing_k7_ps rising, spacing_fall_k0_ps to spacing_fall_k7_ps falling). The same figure
at the 320 MHz lock point is printed as tap_spacing_diff_half_ps for information. A difference of 8 ps
moves the half steps on either side by 4 ps each, which is the cells' share of the DNL budget.

These come from the schematic in build/h4/line_tt2, line_ss2 and line_ff2.

| corner | rising (ps) | falling (ps) | tap_spacing_diff_ps | tap_spacing_diff_half_ps |
|---|---|---|---|---|
| tt | 5.74 | 18.4 | 18.4 | 41.1 |
| ss | 7.92 | 28.4 | 28.4 | 59.0 |
| ff | 6.73 | 14.8 | 14.8 | 36.1 |

The line misses an 8 ps row on the falling edge at every corner. At ss (build/h4/line_ss2, lock640_mid,
band 0 at 0.913 V, schematic) the taps swing rail to rail with clean edges, and the falling spacings of the
last cycle are 178, 208, 188, 199, 189, 201, 194 and 202 ps from tap 0 to tap 8. Tap 0 to tap 1 is short
by about 20 ps and the rest alternate with the chain, so the even and odd chains of the line do not share
the falling edge evenly. The rising spacings alternate too, but only by 9 ps (199, 190, 199, 190, 195, 193,
198 and 195 ps). The same pattern is seen at tt and ff.

Note that the line is still settling during the lock runs. At ss the rising delay through the line grows from
1515 ps in the second cycle to 1537 ps in the fourth (the edge the old deck reads) and 1559 ps in the ninth,
and at tt from 1500 to 1540 and 1564 ps. delay_lock640_ps and the Newton step are therefore read about
20 ps short of the settled line. We kept the old definitions so that the figures can be compared. The
spacing differences grow as the line settles. At ss the worst falling difference is 25.7 ps in the fourth
cycle and 30.1 ps in the ninth, and the worst rising one 6.1 and 9.1 ps, so the averaged figures above are a
few ps below those of a settled line.

## Slow line at 0.5 V in the cold crossing

At ss and -40 °C (build/h4/line_ss_cold, schematic) the bias gives 0.37 µA at vctrl = 0.5 V, and the rising
edge takes 10 to 25 ns a cell. It had reached only tap 4 in band 0 and tap 2 in band 7 when the 60 ns run
ended, and the bench failed. The old deck would have printed -1 for every band's 0.5 V delay and no
f_min_mhz.

A 0.5 V point whose edge does not reach tap 8 is now run once more for 240 ns, with the clock held high for
the whole run, and long_runs counts these reruns. The other corners need none, so their CPU does not change.
A line that is still too slow for 240 ns fails the bench.

In the rerun crossing (build/h4/line_ss_cold2, schematic) all eight 0.5 V points needed the long run, and
band 7 takes 171 ns (f_min_mhz = 5.85). The other figures there are f_max_mhz = 810, overlap_pct = 99.8 and
a 640 MHz lock point of 1.07 V in band 0. The tap spacing is worse in the cold, 29.9 ps on the rising edge
and 40.8 ps on the falling edge, and the rising spacings of the last cycle alternate between 180 and 212 ps.
The long runs bring the bench to 908 s of CPU and 475 s of wall time there.

The ss corner already runs at 1.71 V and 85 °C, so the crossing at vdd = 1.71 V
(build/h4/line_ss_1v71) gives exactly the ss figures.

The project row tap_spacing holds the rising edge (tap_spacing_diff_rise_ps) to 8 ps, because the fine
code is carried by the rising edge: clk_fine rises a fixed number of inversions after the taps rise, so
the code steps and the DNL come from the rising spacings. The falling spacings set where clk_fine falls,
so their unevenness shows up in the duty of each code instead, and stays printed beside the row. The short
tap 0 to tap 1 falling spacing has not been looked into. The replica cell behind tap 0 is the only cell
driven from ref_buffer, so that is the first place to look.

The lock runs start from an operating point with the line at rest, and the bias settles with a time
constant of about three periods once the line switches, so the line delay still grows by about 20 ps
between the fourth and ninth tap 0 edges. The spacings are averaged over those cycles, which moves every
spacing by about the same amount and their differences far less.

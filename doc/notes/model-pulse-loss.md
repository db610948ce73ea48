# Loop model: a long line loses its pulses and stops clk_logic

The divider that makes clk_logic counts tap 6. A clk_in pulse that runs through a line much longer than a period shrinks from cell to cell until it dies, and the taps past that point stay high. The loop model did not know this. It passed every reference edge through a line of any length, and the closed loop clocked maadll_ctrl every 16 reference edges (8 at half rate) whatever the line did. The old binary search tried band 4 at vcal first, a line of 1.5 to 1.8 periods at 640 MHz, yet cold start, the logic bench and the out-of-band case never saw clk_logic stop.

At the bottom of the vctrl range the loss ends again. There line_bias steers its floor current into the starving bias, and the line passes its pulses although it is long. In the 640 MHz clock-gap run of the whole transistor core at tt, vctrl falls to 0.006 V during the 100 ns gap. From the clock's return at 185 ns, taps 6, 7 and 8 rise on every period and clk_logic keeps its 25 ns edges (rising at 202.0, 227.0 and 252.0 ns).

## What the model does now

Each band has two length limits, in periods of clk_in, and two floors in volts. A line longer than loss_tap8 loses its pulses before tap 8, and one longer than loss_tap6 loses them before tap 6, but only while vctrl is at or above that tap's floor (loss_floor8, loss_floor6). The loss window of tap k is therefore

    D >= loss_tapk * T  and  v_line >= loss_floork

where D is the line delay, T the period of clk_in and v_line the vctrl seen by the cells through the bias pole. A floor of 0 V means that the pulses stay lost down to 0 V.

A flight inside tap 8's window schedules no feedback edge, so the PFD sees none, and the sampler reads taps 7 and 8 high. A flight inside tap 6's window is taken to reach tap 5, and taps 6 to 8 read high. In lock the closed loop clocks the controller only when at least half of the cycle's flights that are past the middle of the line reach tap 6; out of lock the divider counts clk_in and every cycle is clocked (note "Divider: clk_logic from clk_in out of lock"). On a stopped cycle the reference edges, vctrl, the presets and time go on, and the RTL sees only its asynchronous paths, which are rst_n and the register read. Host writes on a stopped cycle are lost.

The limits are applied in periods at every input frequency. This holds if the loss is set by the cell delay against the half period, and only 640 MHz was measured. The floors are applied at every frequency as measured at 640 MHz.

The pump current is read from its tables at v_line rather than at vctrl, because the pump mirrors line_bias's ipump and so lags vctrl through the same pole as the cells. This matters in a clock gap, where DN is held for the whole gap (see below).

Verilator starts its flops at zero and runs an asynchronous reset on its edge only, so with clk_logic stopped from power-up the RTL never left its all-zero state and init stayed low. The controller adapter now pulls rst_n low once after two clocked edges, before the first cycle, so that the reset takes effect as it does in silicon.

## Measurement

line_delay.sp runs the line at 640 MHz (50% duty at the source, 40 ps edges) after its delay search, band by band from the top of the vctrl grid down through every point where the line is longer than 1.1 periods. Each run is 16 periods long, and a tap passes when it rises on all but one of tap 0's rises over the last 6 periods. The walk loses tap 6 at some grid point, and three halvings of vctrl toward the point above follow. The line length of a run is the model's own delay at its vctrl, interpolated as the model does, so the model stops its line at the same vctrl as the transistors did. A limit is the middle of the longest line that passed the tap and the shortest that did not.

Below the point that lost tap 6, the floor runs start at 0 V and go up the grid (0.2 V to 0.6 V at most), and stop after the first run that misses tap 6. These runs give the floors and are kept out of the length limits. A floor is halfway between the highest run that passes the tap again and the failing run above it, because the runs tell only pass or fail. If no run passes, the floor is 0 V. The grid points that are not run, between the stop and the loss, are taken to miss the tap: in the model bench's run at tt before this order (build/t_model), the walk down from the top ran every one of them, and every band passed tap 6 only in one stretch up from 0 V. At ss and ff that walk's points were not read.

Low in the window ref_buffer starves at 640 MHz. In the tt run of band 1, tap 0 swung to 0.4 V at 0.6 V and not at all at 0.5 V, so no tap rose. A run whose tap 0 misses more than one of the counted periods therefore reaches no tap. Without that rule a silent tap 0 passed every tap, and a first walk at tt would have put the floors of bands 0 to 2 at 0.55 to 0.65 V.

The floors at 640 MHz are below, in volts. Bands 3 to 7 never pass tap 6 again, down to 0 V, at any corner.

| corner | floor | band 0 | 1 | 2 | 3 to 7 |
|---|---|---|---|---|---|
| tt | tap 8 | 0.1 | 0.1 | 0 | 0 |
| tt | tap 6 | 0.3 | 0.1 | 0.1 | 0 |
| ss | tap 8 | 0.1 | 0.1 | 0 | 0 |
| ss | tap 6 | 0.3 | 0.1 | 0 | 0 |
| ff | tap 8 | 0.1 | 0 | 0 | 0 |
| ff | tap 6 | 0.1 | 0.1 | 0 | 0 |

They come from these reaches below the loss (0 is a silent tap 0 or tap 1). At 0.2 V band 0 reaches tap 6 only at tt and ss and tap 5 at ff, while at 0 V it passes the whole line at every corner.

| corner | band | 0.6 V | 0.5 V | 0.4 V | 0.2 V | 0 V |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 6 | 8 |
| tt | 1 | 0 | 0 | 0 | 4 | 8 |
| tt | 2 | 0 | 0 | 0 | 3 | 6 |
| ss | 0 | 2 (loss point) | 0 | 0 | 6 | 8 |
| ss | 1 | 0 | 0 | 0 | 4 | 8 |
| ss | 2 | 0 | 0 | 0 | 3 | 5 |
| ff | 0 | 0 | 0 | 0 | 5 | 8 |
| ff | 1 | 0 | 0 | 0 | 4 | 6 |
| ff | 2 | 0 | 0 | 0 | 3 | 5 |

The length limits, in periods, are the same as before the floor runs were added.

| corner | limit | band 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | tap 8 | 1.44 | 1.56 | 1.56 | 1.58 | 1.69 | 1.64 | 1.69 | 1.78 |
| tt | tap 6 | 1.57 | 1.65 | 1.68 | 1.75 | 1.77 | 1.82 | 1.79 | 1.84 |
| ss | tap 8 | 1.39 | 1.52 | 1.51 | 1.73 | 1.75 | 1.71 | 1.71 | 1.78 |
| ss | tap 6 | 1.58 | 1.68 | 1.72 | 1.79 | 1.81 | 1.84 | 1.81 | 1.84 |
| ff | tap 8 | 1.42 | 1.53 | 1.50 | 1.59 | 1.64 | 1.68 | 1.68 | 1.71 |
| ff | tap 6 | 1.58 | 1.59 | 1.64 | 1.65 | 1.69 | 1.76 | 1.73 | 1.78 |

Band 4 at vcal is 1.64 (tt), 1.84 (ss) and 1.53 (ff) periods of the model's line. The model's delay is the characterisation's slow-clock delay, and a long line runs faster at 640 MHz: at tt, band 4 and 0.9 V the traced tap 0 to tap 8 delay at 640 MHz was 1.40 periods against the model's 1.65. The loss is also sensitive to the duty cycle of clk_in. In that same run tap 8 still toggled at 81% duty with a 50% clock, while a clock high for 52.6% of the period lost its pulses after tap 5.

The floor runs add 48 (tt, ss) and 52 (ff) runs of 25 ns, and the deck now makes 199 to 208 runs at each corner. It took 1030 to 1170 s and the model bench 1170 to 1330 s, one core each with other benches sharing the machine. The runs low in the grid are the slow ones, and the deck was not timed without them.

## The clock gap

During the 100 ns gap the PFD holds DN, and on transistors the pump then sinks far more than its static table once vctrl is below the window. At tt the table gives 34 nA at 0.2 V, while the held pump sinks 7 uA there and vctrl decays toward 0 V as if the pump were a resistor.

We found the cause on line_bias, the pump and the loop filter alone, with DN held from 0.935 V at tt. Two lags keep the sink far above its table, and a third effect shapes its tail:

- The servo's replica holds its charge on its 206 fF capacitor. While vctrl is below the replica, the servo drives its whole output (about 2.2 uA) into nref, and the sink copies twice that. After 25 ns vctrl is at 0.20 V and the replica still at 0.72 V, and after 95 ns they are at 0.005 V and 0.14 V.
- Node x of line_bias is pulled up by the 1 uA of XMi alone once XMf turns off, so it rises at about 3.5 mV/ns and ipump lags vctrl by tens of ns. After 20 ns (vctrl 0.25 V) the pump's reference still carries 6.9 uA.
- Below about 0.3 V the down switch and the sink's cascode are in triode, so the sink's current falls with vctrl.

With the servo's output held at its lock value, the same run stops at 0.26 V after 95 ns. With ipump taken from its table at the present vctrl, it reaches 0.046 V. The servo is what takes vctrl to 0 V, and line_bias's lag speeds the first 30 ns.

The filter grows as well. At full rate the three switched plates float, and once vctrl has fallen about 0.45 V their lower node reaches -0.49 V, where the off switches conduct with their drains below ground and clamp it. From there on the plates follow vctrl, and the filter has its half-rate capacitance (0.74 pF at tt).

### What the model does now

pump_hold.sp holds DN for 100 ns on line_bias, the pump and the loop filter from 0.9 V at the bench's corner, and gives two figures:

| figure | meaning | tt | ss | ff |
|---|---|---|---|---|
| hold_conductance (uS) | charge drawn from the filter below 0.5 V, over the area under vctrl there | 39.2 | 35.6 | 40.0 |
| plate_clamp (V) | lowest voltage of the plates' lower node, negated | 0.489 | 0.470 | 0.504 |

The charge is read at the filter, so the conductance lumps the pump with the other loads on vctrl, and the filter keeps its measured capacitance. Inside the window the down current is read from the table at v_line as before. Below it the model takes

    I_down = max(pump_down(v_line), hold_conductance * vctrl)

At full rate the model tracks the plates' lower node from 0 V at a preset. The node follows vctrl down to -plate_clamp and stops there, and while it is stopped a falling vctrl sees filter_half in place of filter_full.

The model keeps the hold while vctrl stays below the window. On transistors it lasts until the replica has come down to vctrl, which took longer than 1.2 us in a held DN from 0.935 V at tt (replica 6 mV, vctrl 1.3 mV), and after a long rest below the window the static table holds again. The preset stands for the plates having leaked back to 0 V. After a cold start from 0 V the plates sit above vctrl, and in a gap shortly after they do not join the filter, which is the case in the logic bench.

### Runs

The table gives vctrl through the held DN, timed from the point where it has fallen 10 mV below its lock value. The transistor rows come from the loop_gap runs (build/gap_tt, build/gap_ss, build/gap_ff), where that point lies 86.6 ns (tt), 86.9 ns (ss) and 86.4 ns (ff) into the run. The model rows come from the loop model alone, locked in band 0 at 640 MHz on the block file of each corner's model bench run (build/model_tt, build/model_ss, build/model_ff) and then given the gap. The rows marked "before" are the model without the hold and the plates on the same files.

| time (ns) | 0 | 5 | 10 | 15 | 20 | 30 | 50 | 70 | 90 |
|---|---|---|---|---|---|---|---|---|---|
| transistors, tt (V) | 0.923 | 0.679 | 0.453 | 0.340 | 0.269 | 0.183 | 0.081 | 0.024 | 0.008 |
| model, tt (V) | 0.919 | 0.660 | 0.461 | 0.345 | 0.265 | 0.156 | 0.054 | 0.019 | 0.006 |
| model before, tt (V) | 0.919 | 0.660 | 0.477 | 0.379 | 0.344 | 0.332 | 0.318 | 0.305 | 0.294 |
| transistors, ss (V) | 0.912 | 0.721 | 0.524 | 0.405 | 0.330 | 0.233 | 0.131 | 0.065 | 0.027 |
| model, ss (V) | 0.914 | 0.702 | 0.530 | 0.405 | 0.328 | 0.215 | 0.092 | 0.040 | 0.017 |
| model before, ss (V) | 0.914 | 0.702 | 0.530 | 0.413 | 0.347 | 0.303 | 0.269 | 0.247 | 0.231 |
| transistors, ff (V) | 0.959 | 0.631 | 0.398 | 0.293 | 0.230 | 0.150 | 0.042 | 0.007 | 0.005 |
| model, ff (V) | 0.956 | 0.622 | 0.418 | 0.306 | 0.224 | 0.120 | 0.035 | 0.010 | 0.003 |
| model before, ff (V) | 0.956 | 0.622 | 0.436 | 0.382 | 0.372 | 0.372 | 0.371 | 0.370 | 0.369 |

The model now stays within 30 mV of the transistors through the whole gap at tt and ff, and within 40 mV at ss, and it ends the gap below every floor of band 0 at each corner. The logic bench passes all eight cases at tt (build/logic_tt), and with `maadll_bench logic --params` on the ss and ff block files. Before the hold the same block files gave five clock-gap failures at tt and ff and none at ss. The model bench rows are the same with and without the hold on each corner's block file.

| corner | bandwidth_640 (MHz) | bandwidth_320 (MHz) | cold_start 640 / 320 MHz (us) | out_of_band_failures |
|---|---|---|---|---|
| tt | 19.0 to 23.4 | 12.9 to 14.8 | 1.8 / 6.6 | 0 |
| ss | 8.6 to 13.8 | 7.2 to 8.7 | 1.775 / 5.4 | 0 |
| ff | 33.9 to 38.4 | 23.1 to 26.4 | 2.4 / 6.6 | 0 |

## Results

The stepped-search figures come from `signoff sim` of the model bench (build/m_tt at 27 C, build/m_ss, build/m_ff), and the logic bench was run with `maadll_bench logic --params` on each corner's block_params.txt from those runs. The RTL before the stepped search (the binary search) was built in a scratch copy and run with `maadll_bench model --params` on the same block files.

| corner | RTL | lock time 640 / 320 MHz (us) | out_of_band_failures | logic failures (cases run) |
|---|---|---|---|---|
| tt | binary search | 3.6 / 3.6 | 1 | not run |
| tt | stepped search | 1.8 / 6.6 | 0 | 5 (8) |
| ss | binary search | no lock at 640 / 3.6 | 1 | not run |
| ss | stepped search | 1.775 / 5.4 | 0 | 0 (8) |
| ff | binary search | 3.6 / 3.6 | 1 | not run |
| ff | stepped search | 2.4 / 6.6 | 0 | 5 (8) |

The model bench meets cold_start and out_of_band at every corner. Against the previous model the 640 MHz lock time fell from 2.4 to 1.8 us at tt and from 2.375 to 1.775 us at ss. The pump change and the floors were not run apart, so we can't say which of them moved it. With the binary search, the 1.1 x f_max input still stops clk_logic in the first trial at every corner, so it never reaches cal_failed, and at ss the 640 MHz cold start stops as well.

The five logic failures at tt and ff in this table were the clock-gap case, before the held pump went into the model. The model's vctrl then ended the gap near 0.29 V (tt) and 0.37 V (ff), above band 0's tap 8 floor, and clk_logic stopped, so maadll_ctrl set no lock_lost and made no restart through init. With the held pump the case passes at every corner (see The clock gap). The false-lock case still checks the detector on a line whose limits are raised to three periods, because the measured line can't hold two.

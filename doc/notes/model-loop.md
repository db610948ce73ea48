# The loop model and its benches

The loop model (model/loop_model.cpp) is an event-driven copy of the DLL, stepped edge by edge on the
reference. It takes its figures from `characterise()` at the bench's corner and nothing else, so the model
bench and the logic bench each measure the blocks again in their own run.

## How the model runs

Every rising reference edge launches an edge into the line. Halfway through its flight the model reads the
line delay D from the measured table at the present v_line, and tap 8 rises D after the launch. We
interpolate 1/D linearly in vctrl between grid points rather than D itself, because the cell current is
linear in vctrl and 1/D follows it closely. The grid reaches below the window, so line_bias's floor
current is in the table itself, and outside the grid the end value holds. Tap k sits at k·D/8 for the
sampler.

Reading D at the middle of the flight puts this cycle's pump pulse, which ends at the reference edge plus
pfd_reset for a short line, ahead of the edge it corrects. That is what makes the loop first order when the
bias path is fast.

v_line follows vctrl through the measured bias pole (bias_tau). The model integrates between events with
exact first-order solutions: a ramp while a pump switch is on, an exponential while init or cal_hold pulls
vctrl toward vtop or vcal (tau_init, tau_cal), and a hold otherwise. The pump current is taken from the up
and down tables at v_line and held over steps of at most 10 ps. The pump mirrors line_bias's ipump, so its
current lags vctrl through the same pole as the cells, and a long DN pulse during a clock gap lets vctrl
fall at I_down(v_line)/C. vctrl is clamped to the rails.

The PFD follows the start rule. After enable, reference edges do nothing until the first feedback edge
has arrived, and that edge starts DN. From then on each feedback edge pairs with the next reference edge,
and both pulses end pfd_reset after the later one. A pair closer than pfd_dead_zone moves no net charge, so
the leading pulse's extra charge is taken back when the reset ends. With enable low the pump is off.

The filter is filter_full, or filter_half when half_rate is set. At 640 MHz a vctrl that falls far below
its last preset pulls the switched plates' lower node down until their off switches conduct (plate_clamp),
and from there a falling vctrl sees filter_half too (note "Loop model: a long line loses its pulses and
stops clk_logic").

The sampler is read on a chosen reference edge. Each tap's bit is clk_in as it left tap 0 k·D/8 earlier,
and a tap edge closer than `aperture` to the sampling edge gives a bit from a fixed-seed generator. In lock
this makes taps 4 and 8 read at random, as the circuit does. early and late compare the nearest tap 8 edge
with window_early and window_late, and vlow and vhigh compare vctrl with the measured thresholds.

## Loop gain and bandwidth

At a lock point the gain per cycle is

    alpha = Icp · Kdl / C,   Kdl = |dD/dv|,   Icp = (I_up + I_down) / 2

and a first-order loop corrects its error as e(n+1) = (1 − alpha) · e(n) (`LockPoint::next_error`). Its
bandwidth is F·ln(1/(1 − alpha))/2π. A band counts for the bandwidth rows when its lock point at 640 or
320 MHz lies inside the pump window (0.5 to 1.3 V).

The bias pole adds peaking and raises the −3 dB point, so the model bench also simulates the bandwidth
and prints the simulated figure whenever it differs from the closed form by more than 5%. For example, on
a synthetic parameter set shaped like the datasheet's tt figures, with alpha 0.16 and the pole 5.5 times
above the 17.8 MHz closed form, the simulated figure was 21.0 MHz. We settle the model at the lock point for 3000 cycles,
step the input period by 1% (or 20 times the dead zone if that is larger), and record the line delay of the
next 4000 flights. The step response divided by the period change, differenced, is the impulse response of
line delay against input period. Its spectrum is scanned from DC upward, and the first frequency where the
gain falls below 1/√2 is the bandwidth. Without the pole both figures agree within 3% (model tests,
`model_bandwidth`).

## maadll_ctrl in the loop

The benches run the Verilated rtl/maadll_ctrl.sv. One clk_logic cycle is 16 reference edges (8 at half
rate), so clk_logic is 40 MHz in both modes and pauses with clk_in. The sampler is read on the reference
edge half a clk_logic period before each rising clk_logic edge, where its strobe lets it update. After the
edge the model takes band, enable, init and cal_hold from the logic. The host port is driven by the bench
one cycle at a time.

Only model/ctrl_rtl.cpp includes Verilator's headers. It and the two benches that call it
(model/model_bench.cpp, model/logic_bench.cpp) are linked into maadll_bench alone, together with the
libraries that Verilator builds in ctrl_obj beside the BIN folder. The test binary leaves those three files
out and tests the closed loop (model/closed_loop.cpp) with a scripted controller instead.

## What the benches print

| figure | meaning |
|---|---|
| bandwidth_640_mhz, bandwidth_320_mhz | one line per covering band, closed form or simulated as above |
| alpha_640_bN, alpha_320_bN | gain per cycle at band N's lock point |
| lock_vctrl_640_bN, kdl_ps_per_v_640_bN, pump_ua_640_bN | the lock point behind it (likewise for 320) |
| bandwidth_first_order_mhz_*, bandwidth_simulated_mhz_* | both bandwidth figures, for comparison |
| bias_pole_ratio | 1/(2π·bias_tau) over the highest bandwidth printed |
| lock_time_us | reset to locked status, band search included, at 640 and then 320 MHz |
| out_of_band_failures | inputs at 1.1 × the highest and 0.9 × the lowest model frequency that did not end in cal_failed |
| logic.failures, logic.cases | failed checks, and cases of the logic bench that ran to their end |

The highest and lowest model frequencies are band 0 at 1.3 V and band 7 at 0.5 V. The high out-of-band
input runs at full rate and the low one at half rate, both from reset.

The logic bench runs eight cases around the same model: cold start in both modes, the two out-of-band
inputs, a line preset on two periods, a 100 ns gap in clk_in, vctrl held after cal_failed and with enable
cleared, a host polling lock_lost, code walks across every coarse carry in both modes, and recalibrate with
band_override. For the polling host we lose lock by stepping the input 5% above the band's reach at the
window top, because then vhigh holds and the loss cannot turn into a false lock. A gap can, since the line
below the window is several periods long. On every cycle of every case it also checks that init is asserted whenever the pump and
cal_hold are both off, and never together with either.

## Limits of the model

The line always passes an edge. A starved line that swallows clk_in (R19) is only seen in the transistor
loop_gap bench. The sampler places a tap's edges with the delay of the flight that set it, and early and
late have no aperture of their own. The cold start begins with vctrl at 0 V.

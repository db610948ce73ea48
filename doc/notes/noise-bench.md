# Random jitter estimate at the slow corner

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise bench
(`maadll_bench noise`, meas/noise_bench.cpp) builds the added random jitter of clk_fine from three
simulated parts. Charge kicks in a transient give each node's edge sensitivity, .noise at the node's bias
at its crossing gives the device noise current there, and the loop's response shapes whatever enters ahead
of the PFD. Every figure it prints is an estimate and is named or marked as one. It runs at ss only, on
the schematic, at 640 MHz.

## Operating point

The bench holds the signal path of the core at lock with the pump left out: ref_buffer, dll_line with
line_bias and the loop filter, tap_mux, interpolator and the clk_fine driver, with the input stages of the
PFD, sampler, divider and retimer as loads (benches/core/noise_kick.sp). vctrl is set by `.ic` on the
filter. The lock point is found on this held circuit by the secant method on 9-cycle runs, in band 0,
until tap 8 trails tap 0 by one period within 1 ps. It fails when the lock point falls outside the pump's
window (0.5 to 1.3 V). The line's gain Kdl comes from the last secant step. Only the filter and the PFD
are characterised, for the filter's capacitance and the reset overlap of up and dn.

The mux is started the way the core starts it. reset_n is low for 0.5 ns, then load stays high and the
first falls of out_a load the static selects. The bench checks that out_b trails out_a by the code's tap
spacing and that out_a trails its tap by less than T/4.

## Edge sensitivities

A kick is a 10 ps current pulse of known charge on one node, centred at an offset from that node's own
mid crossing. The offsets span the node's 10% to 90% transition with 30 ps either side. The shift of the
observed edge divided by the charge is the sensitivity Γ(τ) in s/C, so that a noise current i(t) moves the
edge by the integral of Γ(τ) i(τ).

The fine path does not settle within a period at ss, so a shift of clk_fine in one flight leaves part of
itself in the next flights (see the note on the fine path's memory). Each fine-path kick therefore has a
flight of its own and an unkicked readout flight behind it. For a kick in flight n, with r the clk_fine
shift of a flight and ρ the decay per flight,

- the shift of its own flight is h = r[n] - ρ r[n-1], and
- the carry into the next is c = r[n+1] - ρ² r[n-1],

since flight n - 1 is always unkicked. Later flights keep ρ of the one before. ρ comes from one tap4a kick
of 1 fC followed by five unkicked flights, fitted by least squares over the carried flights.

| node | kick | flights | read as |
|---|---|---|---|
| tap4a, out_a, out_b, mix, fine | 0.5 fC, 9 offsets | own flight and readout | clk_fine |
| drv_mid | 1 fC, 9 offsets | own flight and readout | clk_fine |
| clk_fine | 5 fC, 9 offsets | own flight and readout | clk_fine |
| tap4a, for the PFD's tap buffers | as above | as above | tap4a against tap4c |
| op and on of cells 3, 5 and 7 | 2 fC, 20 offsets | three cells a flight | tap k+1 against tap k-1 |
| ref_p, ref_n, mid_p, mid_n | 2 fC, 10 offsets | own flight | tap 2 |
| vbn, vbp | 2 fC at 0.3 T and 0.7 T after tap 0 | own flight and the next 4 | tap 8 |
| vctrl | 2 fC | own flight and the next 10 | steady shift of tap 8 |

The fine-path kicks are kept small, because a 2 fC kick on tap4a was already 12% short of linear at
clk_fine. At code 8 out_b takes out_a's sensitivity, because both muxes carry tap 4 through equal gates.
The odd-code run (code 9) kicks out_a, out_b and mix again and reuses the rest.

The kicks start after 20 flights, once the mux and the interpolator have settled. Each fine-path node's
block ends with three unkicked flights and a quiet one, and the line's flights have a quiet one every
tenth. The baseline of each edge is interpolated between quiet flights, and the fine-path readings use
only the quiet flights of the fine-path blocks. The runs use trap with a step limit of T/50.

## Noise densities

Each noise point is a small circuit of one block with every signal net held by a DC source at its value
at the instant the node under test crosses mid-swing, and the node under test held through a 0 V source.
.noise on that source's current gives the node's short-circuit noise current density, the Norton source
that the kick stood for. The flicker part is the sum of the devices' 1/f contributions and the rest is
thermal. The spectrum runs from 1 kHz to 1 GHz at five points a decade, and the thermal level is the mean
from 10 MHz to 320 MHz. All points of one code run in one ngspice run with the default sparse solver, since
KLU breaks .noise. The tap_mux point uses a copy of the mux with its select flop outputs held at the code's levels.

The pump point holds vctrl at lock with up and dn both on, as during the PFD's reset overlap, and two more
points with one of them on give the pump current at lock. Its noise reaches vctrl only for the reset
overlap, so its white part is scaled by the duty d = t_reset / T and its flicker part by d².

## Combination

A node with sensitivity Γ and a one-sided current density S_i(f) gives a timing density per edge of

- T S_i ∫Γ² dτ for the thermal part, since the edges see independent samples, and
- (∫Γ dτ)² S_i(f) for the flicker part, which is slow against a period.

For a fine-path node the carried flights add to both. The flicker part uses ∫(h + c / (1 - ρ)) dτ per
unit charge, and the thermal part uses ∫(h² + c² / (1 - ρ²)) dτ, the sum over all flights by Parseval. The
thermal figure is therefore exact for a band that spans the whole Nyquist range (10 kHz to 320 MHz here),
while the plotted density of these nodes is the band average.

The loop corrects the error between tap 8 and tap 0 one period later, and spreads the correction evenly
over the eight cells. With H(ω) the loop's response to that error and code c = 2k + h taking taps k and
k + h with equal weight, the output of code c sees a share s = c/16 of the correction.

| source | path | timing density gain |
|---|---|---|
| cell i of the line (1 to 8) | cell | \|w_i - s H\|², w_i = 1 before tap k, 0.5 between k and k + h, 0 after |
| ref_buffer, replica cell | common | \|1 - s H (1 - e^{jω})\|² |
| tap buffers a and b, mux, interpolator, driver | direct | 1 |
| tap buffers c of taps 0 and 8 | PFD only | \|s H\|² |
| vbn, vbp of line_bias | every cell | \|s (1 - H) K(ω)\|² T², K the per-flight kick response |
| charge pump on vctrl | held charge | \|s g R(ω)\|² T², g the vctrl step per charge, R the loop's residue |

In band the eight cells add up to k(8 - k)/8 of one cell's flicker noise at code 2k, so tap 4 (code 8)
is the worst and tap 8 would see none. The loop is taken as first order with α = I_cp g, the measured
pump current times the measured vctrl step per unit charge. The timing density is integrated from 10 kHz
to 320 MHz, and phase noise is L(f) = (2π/T)² S_t / 2.

## Checks

The bench prints every figure and then fails the run if any check below is out of range. A run that fails
a check gives no value for the jitter rows.

| check | range | what it shows |
|---|---|---|
| baseline_scatter_ps | at most 0.5 | numerical floor of an edge reading (tap 8 over every quiet flight, clk_fine over the settled ones) |
| isf_sign_errors | 0 | charge into a rising node must make the edge early, and into a falling node late, beyond the floor |
| kick_linearity_pct | within ±5 | four op kicks repeated at 4 fC against twice the 2 fC ones |
| path_kick_linearity_pct | within ±5 | two tap4a kicks repeated at 1 fC against twice the 0.5 fC ones, read at clk_fine |
| ref_tap8_over_tap2 | 0.75 to 1.25 | a reference kick read at tap 2 has reached its full effect |
| vctrl_step_ps_per_fc against vctrl_step_expected_ps_per_fc | within 30% | a kick of known effect, Kdl over the filter capacitance and the vctrl wire load |

The bench also stops when the fine path's decay per flight (fine_path_memory_code_8 and _9) is not between
0 and 0.8. isf_window_end_fraction, bias_phase_spread_pct and held_line_error_ps are printed for review
only. Each run writes its sensitivities with their carry (noise_isf_c8.dat, noise_isf_c9.dat) and the
delays of every flight (noise_flights_c8.dat, noise_flights_c9.dat) to its run folder.

The unit tests (tests/noise_tests.cpp) integrate known white and 1/f spectra, check the k(8 - k)/8 shaping
and the loop's corner against the first-order formula, check the carried flights against a flight-by-flight
sum, tell a swapped correction sign and a factor of 2 in the density apart, and make a missing or garbled
raw file fail.

## Results

The bench is kept out of CI until its own checks hold. benches/core/noise.toml adds it to the project's
configuration, and `make noise` runs it at ss.

The current run is build/noise/s6_ss2 (`signoff sim signoff/maadll.toml noise --corner ss -D
bin=build/noise/bin --out build/noise/s6_ss2`, schematic, 28 minutes of one core). Its estimate of added
random jitter is 2.63 ps rms at code 15, the worst code, and 1.28 to 2.63 ps over the 16 codes. Four of
its checks are out of range, so the run fails and the estimate is not yet backed. Every figure below is an
estimate on the schematic from that run.

| source | estimate (ps rms) | flicker part (ps rms) |
|---|---|---|
| line_bias | 1.65 | 1.09 |
| mux | 1.25 | 0.47 |
| charge pump | 1.21 | 0.32 |
| line cells | 0.80 | 0.13 |
| interpolator | 0.59 | 0.45 |
| tap buffers | 0.43 | 0.08 |
| ref_buffer | 0.12 | 0.04 |
| driver | 0.11 | 0.05 |
| all, code 15 | 2.63 | 1.32 |

| check | value | range |
|---|---|---|
| baseline_scatter_ps | 1.35 | at most 0.5 |
| isf_sign_errors | 0 | 0 |
| kick_linearity_pct | -20.6 | within ±5 |
| path_kick_linearity_pct | -13.3 | within ±5 |
| ref_tap8_over_tap2 | 0.58 | 0.75 to 1.25 |
| vctrl_step_ps_per_fc | -5.60 against 4.45 expected | within 30% |
| fine_path_memory_code_8 and _9 | 0.43 and 0.39 | 0 to 0.8 |

The fine-path readings are now clean. clk_fine in the quiet flights of the fine-path blocks drifts
smoothly, by 0.3 to 0.8 ps from one block to the next, and each of them lies within 0.05 ps of the line
through its neighbours (noise_flights_c8.dat). The whole scatter of 1.35 ps comes from tap 8 in the quiet
flights among the line's kicks. The decay per flight agrees with the 0.4 read by differencing whole runs. With flights of their own the tap-buffer term fell from 4.09 ps in build/noise/ss4
to 0.43 ps. The failing checks come from the line's flights, where a kick reaches the neighbouring
flight through the shared bias (see the note on the line kicks reaching the next flight). The line cells,
reference and line_bias terms rest on those flights. The line_bias term in particular uses bias responses
cut off after five flights, so it may be understated. The fine-path linearity check is not explained by
this. Its two 1 fC tap4a kicks read 13% short of twice the 0.5 fC ones, so the fine path bends earlier than
the 12% at 2 fC of the differenced runs suggested, and the fine-path terms may be off by a similar share.

## What is not covered

The carry model takes one decay per flight for the whole fine path, fitted from a tap4a kick. The runs
above are on the interpolator before its floating-plate fix, whose slow drift sat in the baseline.

The PFD, sampler, divider, retimer and supply noise are not in the estimate. The noise current of each
node is taken at its bias at mid crossing, which stands for the whole transition. The loop is first order,
so the line_bias pole (inside the vctrl kick's per-flight response) is not in H. The estimate has been
run at ss only.

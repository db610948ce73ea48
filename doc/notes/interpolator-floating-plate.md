# Interpolator: the half-rate capacitor's plate floated at 640 MHz

The mixing node mix carries XCmix in both modes, and XChalf is added at 320 MHz so that the edge keeps the same share of the period. XChalf used to hang from mix, with its other plate (half_cap) on an nfet to vss gated by half_rate. At 640 MHz that nfet is off and half_cap floated. It followed mix through the capacitor and went below ground, where only the off nfet's drain junction and channel held it, so its level drifted from flight to flight. The noise bench at ss saw it go from -0.60 V to -0.41 V over 50 periods, and clk_fine kept 0.16 ps of an earlier disturbance long after the fast memory had died out (see the note "Noise bench: the fine path carries a shift into the next flights").

## Fix

XChalf now has its met3 plate (c1, the one with the larger parasitic to substrate) on vss and its capm plate on half_cap. A transmission gate (XMn_pass, XMp_pass) joins half_cap to mix at 320 MHz, and a minimum nfet (XMn_hold) holds half_cap at vss at 640 MHz. A local minimum inverter makes half_rate_b. No node floats in either mode, and half_cap has an estimated 1 fF of wire.

The gate carries the whole mix swing, so it is weakest at mid-rail, where both devices are near threshold. With standard devices a 2/4 um gate reads 7.7 kOhm there at ss (1.71 V, 85 C). We used nfet_01v8_lvt at 2/0.15 um and pfet_01v8_lvt at 4/0.35 um (the shortest lvt pfet). Both are drawn as two fingers with mix on the shared drain, which keeps the off gate's load on mix close to what the floating plate put there.

| schematic, build/interp/char | tt | ss | ff |
|---|---|---|---|
| gate resistance, worst over 0 to vdd (cand 4 in cand_*.log) | 2.04 kOhm | 3.00 kOhm | 1.38 kOhm |
| XChalf alone at 640 MHz (tg_*.log) | 34.4 fF | 40.2 fF | 29.3 fF |
| RC at the worst point | 70 ps | 121 ps | 40 ps |
| load on mix at 640 MHz, old switch and plate | 1.74 fF | 2.06 fF | 1.54 fF |
| load on mix at 640 MHz, off gate | 2.01 fF | 2.18 fF | 1.84 fF |

The mix loads are small-signal figures at 640 MHz with mix at 0.9 V and half_cap at 0 V. In the old circuit the plate swung below ground and forward-biased the junction, which the small-signal figure does not show.

## Results

The finepath and finepath_half benches were run on the schematic with the new interpolator (`signoff sim signoff/maadll.toml finepath --corner tt -D bin=build/interp/bin --out build/interp/fp_tt`, and likewise fp_ss, half_ss and half_ff). The old interpolator's figures come from build/tapmux/fast_finepath_tt, fast_finepath_ss, fast2_half_ss and fast2_half_ff, whose decks and netlists differ from ours only in the interpolator.

| figure | 640 tt old | new | 640 ss old | new | 320 ss old | new | 320 ff old | new |
|---|---|---|---|---|---|---|---|---|
| runt_pulses | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| unloaded_steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| land_margin_early_ps | 195.2 | 195.2 | 349.9 | 350.1 | 580.4 | 580.6 | 150.7 | 153.5 |
| land_margin_late_ps | 177.1 | 177.8 | 19.9 | 20.7 | 168.2 | 168.7 | 608.6 | 604.2 |
| delay_c0_ps | 729.0 | 732.2 | 962.5 | 960.0 | 1190.2 | 1235.3 | 646.5 | 695.3 |
| delay, new minus old, mean over 16 codes | | +3.0 ps | | +2.0 ps | | +49.8 ps | | +49.7 ps |
| step_err_max_ps | 7.74 | 6.97 | 8.08 | 3.63 | 6.99 | 10.37 | 19.62 | 23.84 |
| dnl_est_lsb | 0.079 | 0.071 | 0.083 | 0.037 | 0.036 | 0.053 | 0.100 | 0.122 |
| inl_est_lsb | 0.041 | 0.051 | 0.061 | 0.029 | 0.019 | 0.027 | 0.052 | 0.063 |
| duty_min_pct | 47.26 | 47.18 | 46.10 | 46.35 | 47.92 | 46.58 | 47.99 | 47.02 |
| duty_max_pct | 47.79 | 47.69 | 46.75 | 46.73 | 47.99 | 46.78 | 49.70 | 48.94 |
| power_mux_interp_uw | 276.9 | 277.8 | 232.6 | 233.0 | 179.6 | 189.7 | 182.9 | 202.9 |
| power_driver_uw | 156.2 | 156.2 | 138.7 | 138.7 | 80.6 | 74.4 | 103.7 | 77.1 |

Every row is met as before. At 640 MHz the code delays move by 2 to 3 ps on average, so mix is about as light as it was. At 320 MHz every code is about 50 ps later. The on gate adds its channel and junctions to XChalf, and its resistance slows the middle of the mix swing. The 320 MHz step error grows by 3 to 4 ps, which the specification's DNL row (at 640 MHz) does not cover.

## Plate voltage

To see the plate itself we ran private copies of the ss finepath deck with v(xint.half_cap) saved and its extremes printed (build/interp/float_new_ss and float_old_ss, ngspice with the start-up file of build/interp/fp_ss). Both copies reproduce the bench figures of their signoff runs.

| half_cap at 640 MHz, ss, schematic | old (float_old_ss) | new (float_new_ss) |
|---|---|---|
| lowest, whole run | -0.695 V | -66 uV |
| highest, whole run | +1.125 V | +177 uV |
| lowest, first 10 periods after the first load (12.5 ns) | -0.509 V | -50 uV |
| lowest, last 10 periods | -0.402 V | -44 uV |

The held plate stays within 0.2 mV of vss, where the old one drifted by 0.1 V over the walk. The noise bench has not been rerun with the new interpolator, so the memory that it saw is not yet measured again.

# Benches kept the old tap_mux's load on vbn and vbp

The first tap_mux had a loading replica with a line cell's head and foot on vbp and vbn, and a dummy copy of it on out_b. The reworked tap_mux takes neither bias, but three files still modelled the old one. The line bias step bench and the line delay deck of the model each carried two head and foot pairs on vbn and vbp, and the bring-up stand-in of tap_mux still had the fine_fb, vbn and vbp ports. Both benches also loaded every tap with a 0.42/0.84 um pass gate, while the mux has 0.65/1.3 um gates.

The two pairs added about a tenth to the gate load on each bias node, so the bias step bench read the time constant about 4% slow. The line delay deck only reads settled delays, where a gate load does not count, and the pass gates add a few femtofarads to each tap.

We removed the pairs from the line delay deck. The bias step bench still needs a mirror copy to read the cell current, so it now has a one-eighth copy of a head and foot (the size of the line's own small stage) and scales its current by 8. Both benches now have pass gates of the mux's size, and the bring-up stand-in has the new port list, with half_rate and reset_n in place of fine_fb, vbn and vbp.

| figure, tt, schematic | before (build/tapmux/model_tt_before) | after |
|---|---|---|
| bias_step tau_ns | 5.218 ns | 5.000 ns (build/tapmux/bias_step_tt) |
| bias_step tau_current_ns | 5.019 ns | 4.763 ns |
| bias_step delay_initial_ps | 1652.3 ps | 1652.4 ps |
| line delays, 96 points | | -0.04% to +0.20%, mean +0.04% (build/tapmux/model_tt_after) |
| bandwidth_640 (lowest of 5) | 18.93 MHz | 18.92 MHz |
| bandwidth_320 (lowest of 8) | 12.84 MHz | 12.75 MHz |

Note that the narrow devices of the one-eighth copy carry about 30% more current per width than a cell's at tt (130.1 uA after scaling, against 100.8 uA in the full-size copy before), so current_initial_ua and current_final_ua are good for the time constant and the step only. bias_pole stays on the pending list at 5.0 ns against 0.8 ns.

meas/noise_bench.cpp builds its tap_mux instance from the block's own port list, so it follows the new ports without a change. Its map still names fine_fb, which the new port list no longer has, and that entry is simply unused.

## Loop bench on the new tap_mux

The whole-core loop bench at tt was run once with the new tap_mux and the benches above (`signoff sim signoff/maadll.toml loop --corner tt`, build/tapmux/loop_tt, schematic). The committed figures are the tt baseline of the note "Overshoot after the phase step: pump servo and dump node", and the power is the datasheet's.

| figure | committed | new tap_mux |
|---|---|---|
| settle_cycles | 11 | 10 |
| static_error_ps | 5.8 | 5.17 |
| power_mw | 3.51 | 3.45 (tap_mux 0.122) |
| model_phase_error_pct | 3.45 | 11.52 |
| phase τ, transistors / model (cycles) | 4.59 / 4.43 | 3.94 / 4.40 |
| phase overshoot, transistors / model (ps) | 24.3 / 7.6 | 19.9 / 6.9 |
| model_frequency_error_pct | 25.69 | 25.66 |
| frequency τ, transistors / model (cycles) | 3.72 / 4.68 | 3.68 / 4.62 |
| frequency overshoot, transistors / model (ps) | 12.2 / 1.2 | 10.5 / 1.1 |

Every row met before is met again, and model_frequency_step is still missed. The model moved little, but the transistor loop's phase step now settles about 14% faster, so model_phase_step went from 3.45% to 11.52% (limit 20%). The old replica put two switching head and foot pairs on vbn and vbp, and the new mux has none, but we have not run the old and new core side by side to show that this is the cause.

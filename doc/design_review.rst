Design review
=============

The plan was read before any design work by reviewers who had no part in it. They worked concrete
cases through it at the worst corner and reported only faults that they could show. Findings R1 to R18
came from the first round and were fixed in the plan. R19 to R22 came from a second reading of the plan
and the specification, done by reading only. R23 to R27 came from reading the first transistor loop's
netlists and waveforms, and R28 to R32 from a reading of the plan of the calibration work against the
landed blocks. R33 to R41 came from reading the calibrated loop, the fine path and the first drawn slice,
with a few runs at conditions CI does not use, and R42 to R48 from reading the fine path in CI with runs at
ss, 1.71 V and -40 °C and on a further draw of mismatch seeds, and R49 from a transistor run of the
whole core through the band search at 640 MHz. All are handled as the table says. Each row gives the
failing case, its severity, the fix, and the run or test that covers it. A row whose bench is not built
yet says so and names the bench; every such bench is on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A square-law starving bias makes the line gain follow the lock point. At ff and 320 MHz a band
       locking at 0.5 V gives a 51 MHz bandwidth, and at ss and 640 MHz band 0 gives 7 MHz.
     - serious
     - line_bias makes a cell current linear in vctrl through a kit poly resistor, and the pump current
       is a copy of it, so the gain per cycle is T/(R·C).
     - line bench prints the bias current against vctrl at every corner (3.5 to 35 µA at tt, slope close to 1/24 kΩ; datasheet, Line bias current). The model bench prints α and the bandwidth at the lock point of every band that covers 640 or 320 MHz at tt, ss and ff. With the filter enlarged by 1.17 both rows are met at tt, ss and ff, by 2% at ss and 1% at ff (see R29).
   * - R2
     - The range budget left out corner spread and extraction. Band 0 at ss would need 176 ps in the
       schematic and reach 220 ps extracted, against 195.3 ps.
     - serious
     - At least 5:1 in the schematic, with the window at least 2.5:1. The extraction factor is measured on
       the first drawn cell.
     - line bench at tt, ss and ff on the schematic (rows range_640, range_320, band_overlap met: 884 to 1082 MHz at the top, 38 to 104 MHz at the bottom, overlap at least 95%). The extraction factor and the crossing runs are pending (drawn_line, crossings).
   * - R3
     - A 190 µA pump and the MIM bank's node capacitance put the typical power at 4.3 mW.
     - serious
     - Power counted from node capacitance, crowbar and standing current. Pump current at most 40 µA.
     - loop bench at tt prints power per block from separate supplies: 3.49 mW in all (row power met). The 640 MHz pump current at lock is about 20 µA.
   * - R4
     - At ss band 0 locks near 1.2 V, where a one-pair replica buffer can't follow, and pump mismatch
       times the reset pulse gives 23 to 35 ps of static error.
     - serious
     - Cascoded pump sources, a replica buffer with complementary input pairs, and a 20 ps static-error
       budget at every corner and both ends of the window.
     - pump bench at every corner prints mismatch and dump error (datasheet). It misses the 4% budget at 1.3 V and 40 µA at tt and ss, while the loop locks near 0.92 V. Loop runs with a band override near each end of the window and the fine bench at ss are not written yet.
   * - R5
     - Fault reruns and the loop script's own fits add 60 to 120 core-minutes to CI.
     - minor
     - Lock is read from the measured tap error, faults aim at block benches, one run per seed.
     - faults aim at the model bench (pump_copy_half) and the logic bench (lock_lost_read_clear). The loop benches now run 10 to 15 minutes a corner on one core, characterisation included, and the last whole CI run on 8 cores took 29.6 minutes, without the benches still to come (see R26).
   * - R6
     - A band decision on tap 8 alone aliases at 1.5T: at ss band 4 reads short, locks on 2T and ends in
       a false calibration failure.
     - serious
     - The line is long when taps 1 to 8 hold a 1 followed by a 0. No decision rests on taps 4 or 8 alone.
     - maadll_ctrl's band search uses the rule, with a majority of 16 samples a trial. The logic bench runs it closed around the model fitted at tt, whose sampler reads taps 4 and 8 at random in lock, and checks the band against the model's own pick at 640 and 320 MHz (rows logic_bench, logic_cases met). The transistor half-rate loop locks in the band the model's search picks at each corner.
   * - R7
     - An input outside every band locks outside the window and reports locked.
     - serious
     - Preset to the window top, vctrl window comparators through two flops block lock and count toward
       cal_failed, out-of-band test inputs at 1.1 and 0.9 times the measured range.
     - the window comparators in phase_sampler now sit inside the window (R32). The model bench runs both out-of-band inputs from reset at tt, ss and ff through the Verilated maadll_ctrl. Both end in cal_failed at tt, ss and ff (project row out_of_band met). The runs stop after 1000 clk_logic cycles rather than after a time, because at ff the low input (29.8 MHz at half rate) runs clk_logic at 3.7 MHz and the 160-cycle time-out alone takes 43 µs. The logic bench repeats both inputs at tt with the pump and init checked. No transistor run of an out-of-band input was made.
   * - R8
     - A line that starts 0.1 ns long pairs each feedback edge with the reference edge one period late
       and runs to two periods, where a nearest-edge error reads zero.
     - serious
     - Every start is short. Edges are paired by count from the first tap 0 edge, so a two-period lock
       reads an error of T and loop.locked = 0.
     - loop_lag bench at tt (make loop-lag), recorded in this revision: the line starts 108 ps long, the first DN pulse lasts a whole period and pulls vctrl down about 50 mV, and the error grows to 193 ps over the next 10 cycles while the line follows. The next feedback edge falls inside the PFD's reset (about 210 ps at tt) and is lost, so the pairing returns to the near edge and the loop locks on one period (locked = 1, static error 0.5 ps, traced through the taps). A start longer than the reset was not run. The loop bench starts 0.1 ns short at every corner and locks (row lock). The unit tests show a two-period line reading one period of error.
   * - R9
     - Binary selects change three bits at 3→4 and 7→0, so a capture inside their skew can pick any tap
       and put a runt on clk_fine.
     - serious
     - Gray-coded selects, decoded after the retiming flops.
     - tap_mux decodes Gray selects after its flops. The line and interpolator bench (fine, in CI) walks every code at tt, ss and ff: 0 runt pulses at tt and ff and at ss at 320 MHz, 9 low pulses after mux B's down steps at ss at 640 MHz (pending glitch_free, see R15).
   * - R10
     - A PFD of kit flops resets in 1.67 ns at ss, longer than T, so the pump fires every other cycle.
     - serious
     - TSPC flops, delay on reset assertion only, whole reset path under T/2 at ss.
     - pfd bench at ss and 640 MHz, offsets 0 and ±0.1 ns: one up and one dn pulse a cycle at each offset, overlap 276 to 292 ps, net pulse +105.5, +2 and -97 ps (also at tt and ff, datasheet).
   * - R11
     - Taps see different loads and drives (one or two mux buffers, tap 0 clocking the sampler, a fast
       reference edge into tap 0's buffer), which costs up to 35 ps of step and 30 ps of static error.
     - serious
     - Three equal buffers on every tap, dummies where a copy has no user, and a replica cell ahead of
       tap 0's buffer.
     - dll_line has three equal buffers per tap, dummy loads for the unused copies and a replica cell ahead of tap 0. The fine bench that prints all 16 steps on the whole core is not written yet (rows dnl, inl pending).
   * - R12
     - Selects loaded at a fixed clk_logic phase reach the retimer while the old and new coarse phases
       disagree, and the 40 MHz edge comes 1.5 ns late.
     - serious
     - Every select is loaded on one fine falling edge, enabled by a divider strobe at a state where the
       phases agree.
     - built: the divider gives a load strobe and the retimer loads its selects only while it is high. The coarse bench on the whole core is not written yet (row coarse_codes pending).
   * - R13
     - The two-copy retimer needs a set skew: with alike paths the code (j, 0) captures at the
       transition at ff, one period late.
     - serious
     - Counter clocked from tap 6 (skew near T/4 in both modes), direct copy for codes 0 to 7, retimer
       clocked ahead of the output driver.
     - built: the divider is clocked from tap 6 in lock and the retimer from the fine clock ahead of the driver. The retimer bench (real divider, bench fine clock with an assumed 250 ps insertion) places every code at tt, ss and ff; the whole-core coarse bench is pending.
   * - R14
     - At 320 MHz the taps are 391 ps apart and a 250 ps single-input edge puts odd codes 70 ps early.
     - minor
     - Interpolator tail current switched with half_rate.
     - built: the interpolator switches a MIM load in through a transmission gate with half_rate. The line and interpolator bench (fine) walks every code at 320 MHz at tt, ss and ff in CI, with DNL 0.095, 0.068 and 0.106 LSB and duty 48.0 to 50.6% (clean-clone CI run on 7c2337c, schematic).
   * - R15
     - The select retime window is 195 to 684 ps at 640 MHz and 391 to 1367 ps at 320 MHz, and one fixed
       path can't sit in both over corners.
     - serious
     - The loading edge is the fine output's fall delayed by a replica cell biased like the line.
     - built, then reworked: the Gray decode now sits ahead of one-hot enable flops, whose gated clock is out_a's fall through an inverter, with a slower branch switched in by half_rate. The line and interpolator bench (fine, in CI) walks every code up and down across the wrap on the line's own taps with the divider's real load, at 640 and 320 MHz: 0 runt pulses at tt and ff in both modes and at ss at 320 MHz, but 9 low pulses of 0.34 T after mux B's down steps at ss at 640 MHz, and a late landing margin of 43.1 ps there against the 50 ps floor (rows glitch_free, land_late; clean-clone CI run on 7c2337c; note "Fine path: a short low pulse after a down step at ss"). The ideal-tap finepath benches that gave 0 runts at ss are retired.
   * - R16
     - Jitter read at tap 8 understates the flicker term, which peaks at the middle taps.
     - serious
     - The noise bench estimates every fine code and reports the worst.
     - the noise bench (make noise, kept out of CI) estimates every fine code and reports the worst. Its last run at ss gives 2.63 ps at code 15, the highest code, on the schematic, but four of its own checks are out of range, so the row jitter stays pending with the reason.
   * - R17
     - In half-rate mode coarse codes 8 to 15 alias onto 0 to 7, so a walk from (7, 15) to (8, 0) jumps
       back.
     - minor
     - The walker wraps at 128 codes and ignores the coarse code's top bit at half rate.
     - maadll_ctrl's walker wraps at 128 and holds the coarse top bit at 0 in half rate. The logic bench walks across every carry and the wrap in both directions in both modes, checking one select bit a step and load_pick (rows logic_bench, logic_cases met).
   * - R18
     - The transistor loop run has no logic, so its power row leaves out maadll_ctrl.
     - minor
     - The datasheet adds the logic's power from the flow's report.
     - not built yet: the logic and its flow are pending (flow).
   * - R19
     - A 100 ns gap in clk_in leaves dn on. Pump and cell current both fall with vctrl − V0, about 13% a
       period, until the starved line passes no edge, tap 6 and clk_logic stop, and only rst_n recovers.
     - serious
     - line_bias steers a fixed 20 µA into the starving bias when vctrl is below about 0.35 V, so the line keeps passing clk_in. Inside the window the current is dumped and the loop gain is unchanged. A plain floor under the whole window was tried first and had to go (see the failure notes).
     - loop_gap bench at tt, ss and ff: clk_in stops for 100 ns in lock, and tap 8 and clk_logic toggle to the end of the run, about 147 ns after it returns (project row clock_gap met). On the rebuilt bench (line started 0.1 ns short, pause 44 cycles after enable) it still passes at tt, ss and ff. The logic bench pauses clk_in for 100 ns in lock on the model: lock is lost, lock_lost is set and lock comes back from the shortest delay. The case first showed that the false-lock detector caught the long line before vlow passed its synchroniser, so lock_lost was never set; a false lock out of LOCKED now sets lock_lost too (the note "maadll_ctrl").
   * - R20
     - After cal_failed (or with enable cleared) the pump is off and nothing drives vctrl. A 100 pA leak
       moves a 0.5 pF filter by 0.2 V a millisecond until clk_logic stops and the host port is dead.
     - serious
     - bias_init's init stays asserted whenever the pump is off and cal_hold is not, including after
       cal_failed and with enable cleared.
     - maadll_ctrl registers init as the complement of (pump on or cal_hold). The logic bench checks init after cal_failed and with enable cleared, and the reset bench checks it in reset.
   * - R21
     - lock_lost is cleared on read, but the host port has no read strobe, so a host that leaves the
       address at 3 clears the flag one cycle after it is set and never sees it.
     - serious
     - lock_lost is cleared by writing 1 to its bit in register 3, never by reading.
     - maadll_ctrl clears lock_lost and false_lock_seen only on a write of 1 to their bit. The logic bench's polling host sees lock_lost and clears it by writing 1. The fault lock_lost_read_clear (tests/faults/) plants a clear on addressing register 3, and the logic bench fails on it.
   * - R22
     - Phases i and i+1 differ in states i and i+8, so one fixed load state can't suit every coarse
       carry. Loading in state 5 on a step from (6, 0) to (5, 15) puts the 40 MHz edge one period late.
     - serious
     - The divider gives a separate load strobe at one of two states two apart (load_pick), the logic
       picks the one where the old and new phases agree, and the retimer takes the same load.
     - built in johnson_divider (load at state 4 or 6 by load_pick) and coarse_retimer (load port). The retimer bench at tt, ss and ff passes four carries with the rule in the datasheet. maadll_ctrl sets load_pick by that rule, and the logic bench checks it over every carry in both directions and both modes. The whole-core coarse bench across every carry is pending (load_strobe).
   * - R23
     - After the pump starts the error holds for about five cycles, overshoots by 18% and wanders for
       40 cycles, which a first-order loop with α = 0.12 can't do.
     - serious
     - The bias step bench found three lags in series: node x in line_bias, then the vbn and vbp mirror
       diodes that drive every cell. Short cascoded copies moved node x from 4.6 to 0.56 ns at tt. The
       diodes leave 5.2 / 6.7 / 4.1 ns (tt, ss, ff), and moving them to 0.8 ns would cost about 1 mW, so
       the loop model carries the pole with the time constant measured at each corner.
     - bias_step bench at tt, ss and ff (project row bias_pole, 0.8 ns, missed and listed with its best figures and attempts). The model takes bias_tau from the same bench and matches the transistor loop's phase-step time constant within 7% at every corner in this revision's CI run (row model_phase_step). The transistor overshoot after the 0.1 ns step is still larger than the model's (19.8 against 6.9 ps at tt, listed as phase_step_overshoot). It comes from the pump, not from the bias path: the servo's replica capacitor on vss gives the pump momentum, and the dump node's swing loses charge at the switch edges (note "Overshoot after the phase step"). Moving the capacitor to vctrl and doubling the dump buffer brought the overshoot to 3.7 against 3.3 ps at tt, but left the pump a quarter short of the model's charge per cycle and was held back (pump_gain pending).
   * - R24
     - 640 MHz locks in band 0 above vcal at every corner, so an extracted line at 0.7 to 0.8 of schematic
       speed has no margin at ss.
     - serious
     - Measure the extraction factor on the first drawn cell and size band 0 for 1.25 × 640 MHz at ss.
     - the first drawn slice (gdstk, DRC and LVS clean on a private configuration) runs at 0.64 of schematic speed in band 0 at tt and ss, and the drawn line extracts to 568.9 MHz at ss, so the finding stands (drawn_line, extraction_margin pending; the layout's README). A trial with 2.5 times the head and foot current reached 871.9 MHz at ss extracted and passed range_640_drawn, DRC and LVS on a private configuration, but drew 4.19 mW at tt, because the faster line locks 640 MHz in a heavier band, so it was not adopted (note "The drawn slice runs at 0.64 of schematic speed in band 0").
   * - R25
     - Power has little margin for extraction and the logic: 3.49 mW on the schematic with the PFD at
       twice its share and no logic counted.
     - serious
     - Cut the PFD's clock chains, keep the tap loads to what the balance needs, count the logic from
       its flow.
     - loop bench at tt prints the power per block on the schematic (row power met). The PFD is not cut yet and the flow does not exist (pfd_power, flow pending).
   * - R26
     - Open-loop search runs and a 330 ns gap run push CI past its aim.
     - serious
     - The loop benches take band and preset from the line fit of their own script, one transistor run a
       corner carries the phase step, the lock and the frequency step, and .ci/run prints its wall time.
     - loop, loop_half and loop_gap are command benches with no search runs (204, 284 and 266 ns of transient). .ci/run prints its wall time on every run. The line bench now reads the 0.5 V edge only and the pump bench skips its powered AC operating point, and the decks of the loop and finepath benches use KLU, which halves their CPU time. The clean-clone CI run on f6b69d2 took 5685 s on 8 cores, its long pole the line and interpolator bench at ff (4129 s). The 320 MHz walk, the cold crossing and the band search and clock gap at ss and ff now run in make fine-half and make sweeps, and ci_time stays pending (note "CI: what runs outside it").
   * - R27
     - The pump's up-down mismatch reaches −21.5% at ss, 40 µA and 1.3 V because the up cascode runs
       out of headroom.
     - serious
     - A half-size replica of the pump, with its switches held on, carries the same compression, and a
       servo with complementary input pairs trims the down sink until the replica's up and down
       currents meet at vctrl.
     - pump bench at tt, ss and ff, at -40 and 85 °C, over 0.5 to 1.3 V in 0.1 V steps at 20 and 40 µA (project row pump_mismatch, 4%).
   * - R28
     - rst_n low stops clk_logic, so a reset release synchronised on clk_logic never comes.
     - serious
     - The divider takes rst_n directly; only maadll_ctrl's own reset is synchronised on clk_logic.
     - reset bench in Icarus with a divider stand-in that holds clk_logic in reset: the logic leaves reset 75 ns after rst_n rises (project row reset_release). divider bench on transistors: clk_logic sits at vdd in reset and rises 24 ns after release at tt, ss and ff (project row divider_reset_release).
   * - R29
     - One filter can't meet both bandwidth rows: 5.6 MHz at ss and 640 MHz in band 2, 32 MHz at ff and
       320 MHz in band 7.
     - serious
     - Three of the six filter plates are switched in by half_rate (0.38 / 0.74 pF at tt), and α is fitted
       with the filter measured at the corner. The filter was then enlarged by 1.17 to centre the loop gain
       between ss and ff.
     - model bench at tt, ss and ff over every covering band: met at tt (18.8 to 23.9 MHz at 640 MHz, 12.7 to 14.7 MHz at 320 MHz), ss (8.04 to 13.8 and 7.07 to 8.64 MHz) and ff (33.9 to 39.9 and 23.1 to 26.8 MHz) on the present filter. The loop gain spreads about 4.4:1 from ss band 2 to ff band 0 in the first-order figures, and the bias pole's peaking brings the simulated spread to 4.96:1 against the 5:1 that the 640 MHz row allows. After the tap_mux rework band 0 at ff read 40.05 MHz, so the plates grew by 0.5%, and the margins are now 0.5% at ss (8.04 MHz) and 0.3% at ff (39.9 MHz). The row must be run again on the extracted line (failure note "Loop bandwidth over 40 MHz at ff"). These figures take the pump's charge per cycle as I·e/C with C from the filter alone. The pump was later measured to deliver 0.75 to 0.82 of that, which would put band 2 at ss near 5.6 MHz, so the row is at risk until the dump and the model's C are mended (pump_gain pending).
   * - R30
     - The divider's load strobe is one period wide, while the select flops need 1.5T.
     - serious
     - Widen the load for the tap_mux flops and check the retimer's window again.
     - built in tap_mux rather than the divider, so the retimer's load keeps its width: tap_mux samples the strobe on both edges of its loading clock and acts only on samples half a period old, so the divider's one-period strobe loads the flops as a 1.5-period one would. The line and interpolator bench, with the divider's real load on the line's own taps, gives 0 unloaded steps at tt, ss and ff in both modes (rows walk_unloaded, walk_unloaded_half, clean-clone CI run on 7c2337c).
   * - R31
     - The select-loading replica hardly scales with the period, so no fixed path fits both modes.
     - serious
     - Make the loading delay follow the period in both modes.
     - built: in half-rate mode the flops' clock also waits for a node that rises through a line cell's head on vbp and carries the cell's band loads, so the hold follows T/8 in every band (R35). The line and interpolator bench at 320 MHz gives 0 runt pulses, early margins of at least 224 ps (ff) and late margins of at least 55.7 ps (ss) over tt, ss and ff on the line's own taps (rows glitch_free_half, land_early_half, land_late_half, clean-clone CI run on 7c2337c). Its first version pulsed the hold only on load cycles and kicked vbp every eighth period, which cost the half-rate loop its lock at tt (note "tap_mux: the half-rate hold kicked vbp once every eight periods").
   * - R32
     - vlow trips at 0.47 V at ss, under the window, so an input at 0.9 times the lowest frequency reads
       locked.
     - minor
     - The comparators take their thresholds from a small bandgap reference in phase_sampler, at about
       0.55 and 1.21 V, in place of a vdd divider.
     - sampler bench at tt, ss and ff, at -40 and 85 °C (project rows vlow_threshold and vhigh_threshold: 0.547 to 0.552 V and 1.206 to 1.216 V). Out-of-band cases of the model at every corner (project row out_of_band, met at tt and ss, pending at ff for the bench's run limit).
   * - R33
     - At ss the fine codes alternate with the tap's parity (DNL 0.68 LSB, INL 1.05 LSB, duty 42.4 to
       57.2% on the whole core), because the interpolator's mixing node never reaches the rails and its
       window follows the taps' duty.
     - serious
     - The mixing MIMs are 2.4 µm instead of 4 µm, so mix settles within half a period, and the output
       driver is skewed toward a fast rise to centre the duty (notes "Interpolator: the mixing node did not
       settle at ss" and "Output driver: clk_fine duty below 47.5% at tt").
     - the line and interpolator bench in CI (clean-clone run on 7c2337c, schematic): mix within 0, 4.63
       and 0.02% of vdd of its rails at tt, ss and ff (0, 0.33 and 0.24% at 320 MHz), DNL 0.094, 0.160 and
       0.139 LSB, INL 0.129, 0.212 and 0.138 LSB, duty 46.8 to 52.2% (rows mix_settle, dnl, inl, duty). The
       duty is not centred within 50 +- 2.5% at tt and ff (row duty_centre, pending), and mismatch takes it
       out of 45 to 55% in eight of the ten samples (duty_mismatch, pending), while all ten meet
       dnl_mismatch and inl_mismatch. At ss and -40 °C private runs had
       mix 12.2% short, which the crossings list carries.
   * - R34
     - The half-rate loop drifts or oscillates when its static error is read, and the 640 MHz loop rings
       after both steps.
     - serious
     - Find the slow mode, the pump servo first, and read the static error only once the 20-cycle mean
       has stopped moving.
     - open: the loop benches print static_error_drift_ps beside the static error, but no bound is held
       yet and the servo is unchanged (pending phase_step_overshoot and model_frequency_step).
   * - R35
     - The select loading path left 20.7 ps before T/2 at ss and 640 MHz, because it is a fixed gate
       chain that spreads by about 260 ps from ss to ff.
     - serious
     - The 640 MHz gates are faster, en2 now settles before ld1 rises at ss, and the half-rate hold rises
       through a line cell's head on vbp with the cell's band loads, so it follows T/8. A replica cell in
       the 640 MHz path was tried three ways and landed later at ss each time, because out_a's slow fall
       and not the head sets its delay (note "Select landing too close to T/2 at ss").
     - the line and interpolator bench at tt, ss and ff on the line's own taps, margins held at 50 ps
       (rows land_early, land_late and their half-rate copies): early 92.8 ps at worst (ff) and late
       43.1 ps at ss at 640 MHz, which misses (pending land_late); 224 ps early (ff) and 55.7 ps late (ss)
       at 320 MHz (clean-clone CI run on 7c2337c, schematic). The ideal-tap block benches had given 73.3 ps
       late at ss; the line's slow mux outputs at ss delay out_a's fall (note "Fine path: a short low pulse
       after a down step at ss").
   * - R36
     - The faster line was judged on its schematic and locks in a heavy band.
     - serious
     - Raise the current at the window top alone and set the line's wire estimates from the drawn slice.
     - open (pending drawn_line and extraction_margin).
   * - R37
     - The model assumes more pump charge than the transistors deliver, and the servo repair was held back
       for a model row.
     - serious
     - Land the servo repair, a dump that follows vctrl and the measured pump gain in the model.
     - open (pending pump_gain, phase_step_overshoot and model_frequency_step).
   * - R38
     - The PFD takes 0.60 mW at tt against its 0.3 mW share.
     - serious
     - A start latch set from tap 7 replaces the start flop, the synchroniser's clock stops once the loop
       has started, the clock delays are four small inverters, and the dummy flop, the reset delay
       inverters and the output latch are gone (note "PFD power brought to its share"). The pfd bench has a
       second start with the line 10 ps short.
     - row pfd_power in the loop bench at tt. A private loop run at tt read 0.285 mW (0.601 before) and
       3.85 mW for the core; the pfd bench met its start cases at tt, ss, ff and ss -40 °C.
   * - R39
     - The whole-core fine bench takes 58 minutes a corner and 33 a sample, so the fine rows can't run in
       CI.
     - serious
     - A line and interpolator bench: the fine path at its own lock point, in short runs side by side, and
       the whole-core walk kept as a recorded make target (fine_core).
     - built and in CI at 640 MHz (320 MHz in make fine-half): `maadll_bench fine` finds the band and the lock point, walks every step
       in two segments of sixteen steps side by side from reset, and runs the ten samples on one worker each. Of
       the PFD and the sampler only their input gates are in its deck, the band plates are held at 0 V
       through the operating point, and each run after a corner's first starts its operating point from
       that run's. It costs 1964 to 2778 s of CPU a corner and 535 to 644 s a sample in the clean-clone CI
       run on 7c2337c, over the 12 and 2 core-minutes aimed at (pending fine_bench_cost; note "Line and
       interpolator bench: where a run's time went"). Its lock point holds within 1 ps at 640 MHz but not at
       320 MHz (1.62 ps at tt, pending fine_lock_hold_half). The whole-core walk (make fine) agrees within
       2.6 ps at tt and 3.9 ps at ss once both are taken to the lock point. The finepath block benches are
       retired. The line bench runs as parallel short runs and prints the tap-spacing row (rising edge: 5.7,
       7.9 and 6.7 ps at tt, ss and ff against 8 ps).
   * - R40
     - The sequencer's unused state has no case arm.
     - minor
     - The default arm goes to INIT.
     - open.
   * - R41
     - bias_init's presets settle too slowly at ss and -40 °C.
     - serious
     - Switches that are on across the whole window at the lowest supply and coldest corner.
     - open (pending crossings).
   * - R42
     - The output's falling edge is never locked. Ten mismatch samples at tt give a duty of 42.5 to 57.1%, and
       at ss, 1.71 V and -40 °C the duty is 31.6 to 39.7%, so every high pulse counts as a runt.
     - serious
     - A second pair of pass gates (A8 and B8) reads the taps four later on the same enables, a second
       interpolator makes code c+8's edge, and edge_combiner sets clk_fine on code c's rising edge and
       clears it on code c+8's, through a symmetric output driver (notes "Edge combiner and symmetric output driver" and
       "tap_mux: restoring stages and the falling-edge pair").
     - the line and interpolator bench in CI (clean-clone run on 81a70e4, schematic): duty 49.58 to 50.47,
       49.47 to 50.35 and 49.95 to 50.73% at tt, ss and ff over every code read (rows duty, duty_centre),
       48.70 to 50.81% at ss, 1.71 V and -40 °C (row duty_cold), and 48.55 to 53.95% over the samples that found the loop's lock point (duty_mismatch, pending;
       most samples found none, note "Line and interpolator bench: the loop's lock point under
       mismatch").
   * - R43
     - A minimum tap buffer drives a pass gate into about 35 fF, so the mux outputs do not settle at ss
       (9 runt pulses, land_late 43.1 ps) and the interpolator's midpoint rests on that slowness.
     - serious
     - Each mux drives a small restoring stage, which carries the interpolator and, for mux A, the loading
       path. Each interpolator input goes through a slope stage starved from vbn and vbp and loaded like a
       line node through the band bits, and the half-rate capacitor switch is gone (notes "Interpolator:
       a slope stage ahead of the mixing node" and "tap_mux: restoring stages and the falling-edge pair").
     - the same run: 0 runt pulses at every corner in both modes and 0 at the cold crossing
       (glitch_free, glitch_free_half, glitch_free_cold); the pass-gate nodes within 3.38, 7.94
       and 1.05% of vdd of the rails (mux_settle); h = 1 codes within 4.2, 8.7 and
       5.3 ps of their neighbours' midpoint (midpoint, with _half copies). land_late at ss was
       -114.0 ps against its 50 ps floor. Mux A's load sample now comes from its a8 branch, with a faster
       enable latch and flops on mux A alone, and private fine runs gave 55.3 ps at ss and 185.1 ps at
       tt (note "tap_mux: mux A's down steps landed late at ss"); ff was not run before CI.
   * - R44
     - The fine bench read the codes with the loop's static error taken out.
     - serious
     - The bench finds the vctrl where the real PFD and pump deliver no net charge a period, reads the codes
       there and takes them to tap 8 - tap 0 = T + e, and prints DNL and INL with every code taken to
       e = +40 and -40 ps (note "Line and interpolator bench").
     - the same run: the loop's static error at the bench's lock point is 4.5, 10.2 and 1.7
       ps at tt, ss and ff, and DNL at e = +40 and -40 ps stays within 0.261 LSB (rows
       dnl_static_plus40, dnl_static_minus40 and the inl copies). With mismatch, seven of the ten samples
       deliver no net charge only 56 ps to over 200 ps from T, so the loop's own static error is far over its budget
       there. The lock search now brackets that point on the charge alone (private run at tt: samples 1 to 3
       at +8.2, -20.4 and +130.3 ps), and sample 4, beyond T/4, is a failed lock. The cause is the pump's
       dump offset from its source-to-replica mismatch, 69.5 ps at 1 sigma; a rebuilt pump cut it to
       14.0 ps but missed pump_mismatch over the corners, and longer up sources with twice the buffer
       current met pump_mismatch everywhere but only reached 56.4 ps; neither is adopted, and the PFD's own
       up-dn width spread is about 27 ps at 1 sigma (note "Pump: the loop's static error under mismatch";
       pending static_error_mismatch, dnl_mismatch, inl_mismatch).
   * - R45
     - The line's off band plates float, and a deck's operating point leaves them anywhere.
     - minor
     - A gated minimum pfet keeper cost about 11% of band 0's speed. A pseudo-resistor (two lvt pfets back
       to back) to the output each plate faces held every line row at tt, ss, ff and ss -40 °C, but the
       CI run with it lost the 320 MHz lock at ff, so neither is adopted (note "Line: keepers on the band
       plates").
     - open (pending line_band_plates); the line and interpolator bench still holds the plates at 0 V.
   * - R46
     - The 320 MHz code phases were not converged in the simulator's step.
     - minor
     - One absolute step ceiling of 31 ps in both modes, and each corner reruns codes 15, 0 and 1 at half of
       it.
     - row step_convergence: 8.06, 8.21 and 16.50 ps at tt, ss and ff, so 31 ps does not converge to 1 ps (pending step_convergence).
       With trtol=1 the walk's edges land 0.53 ps from a converged reference at 1.7 times the CPU
       (private runs at tt, note "Line and interpolator bench: the pump's charge at a 31 ps step").
   * - R47
     - DNL with mismatch has little margin, and nothing showed which devices set it.
     - serious
     - A sensitivity run with a 1 sigma threshold offset on one device group at a time (note "Fine path:
       which devices set the code spread under mismatch"), and DNL and duty over the samples also as 3 sigma rows.
     - the note's runs at tt (the per-tap path moves a code by 4.3 to 6.2 ps per 1 sigma against 1.7 ps
       budgeted, pending tap_path_mismatch), and rows dnl_mismatch_3sigma and duty_mismatch_3sigma in CI
       (both pending). One buffer a tap (2.94 ps) made each tap's delay follow the muxes that select it,
       and two shared stages ahead of the copies (about 2.45 ps) cost about 0.2 mW, so neither is adopted
       (note "Line tap buffers: one buffer a tap, and a shared tap stage").
   * - R48
     - At ss, 1.71 V and -40 °C the taps alternate (tap_spacing 29.9 ps), from a skew between ref_p and
       ref_n that ref_buffer's pass gate does not hold.
     - serious
     - The cells pull up more slowly than they pull down, so a rising output crosses mid-rail 20 ps (tt) to
       52 ps (ss, -40 °C) after its partner's fall, and the replica cell must see the same lag. ref_buffer
       now ends in a copy of a line cell's inverters starved from vbn and vbp (note "Tap spacing and the
       lag the line wants from ref_buffer").
     - the line bench in CI: tap_spacing 3.79, 3.30 and 4.21 ps at tt, ss and ff and
       5.13 ps at ss, 1.71 V and -40 °C (row tap_spacing_cold); a private run at ff, 1.71 V and 85
       °C gave 5.4 ps. The skew row that the finding asked for is not added, because the line needs tens of
       ps of lag there (pending ref_skew_row).
   * - R49
     - At 640 MHz the first trial (band 4 at vcal) loses its pulses after tap 6, which stops clk_logic and
       calibration.
     - serious
     - Step up from band 0; divider on clk_in out of lock.
     - directed checks, logic, trial and trial_fast benches.

# Line and interpolator bench: where a run's time went

## What was seen

A run of the bench deck took about 90 s, of which 56 s came before the first time point. ngspice's own
accounting (`rusage all`) on one 640 MHz step run at tt (build/h3/tt6, schematic) gave 56.3 s of subcircuit
and parameter expansion, 3.7 s for the operating point and 25.5 s for 32.5 ns of transient. The deck
expands to 441,852 lines, about 215 for each of its 2,142 kit devices, and peaked at 2.1 GB.

## Cause

The expansion time grows much faster than the device count. Decks of nothing but nfet_01v8 instances
under the same kit header took 0.9 s for 200 devices, 5.0 s for 800, 9.3 s for 1,200, 17.2 s for 1,600,
19.8 s for 1,800, 30.1 s for 1,900, 43.5 s for 2,000 and 93.6 s for 2,400. The bench deck sat just past the
knee. Of its blocks, coarse_retimer alone holds 360 devices. Nothing in the retimer reaches the fine path
but its input gates: the first inverter of its clock chain on fine, its load gate on load, and the 16
gates of its phase mux on the divider's phases.

## Fix

The deck keeps those input gates, taken from coarse_retimer's own subcircuits (cr_inv, cr_nor2, cr_tg)
with the next gate or the mux node as their load, and drops the rest of the retimer and its output
driver. That leaves about 1,800 devices. Expansion then takes 17 to 36 s, depending on the machine's load,
and a run peaks at 1.4 GB.

With the whole retimer and with the stand-in, started the same way, the 640 MHz code phases differ by
0.8 to 1.3 ps, and the loop error (tap 8 less the next tap 0) by 2 ps (runs with a 10 ps step ceiling,
/tmp runs of step6_5 at tt, schematic). The bench finds its own lock point, so that shift moves the lock
point, not the code steps.

## The simulator's step

The same runs show what the step ceiling costs. Against a 5 ps ceiling, the loop error read 3.3 ps off
with the bench's T/50 (31 ps at 640 MHz), 0.3 ps off with 10 ps, and 1.1 ps off with T/50 and trtol=1.
clk_fine moved by 2.8 ps, 0.4 ps and 0.8 ps. The 10 ps ceiling takes 2.6 times the time points. The
offset is nearly the same for every code at 640 MHz, so the steps and DNL do not see it. At 320 MHz the
ceiling is 62 ps, and a walk segment rerun with 31 ps moved the code phases by 0.4 to 13.8 ps, which is
up to 0.07 LSB there. The bench keeps T/50 in both modes and its figures carry that floor.

## The loop blocks and the operating point

Two more costs came to light once each run was read with ngspice's `rusage all` (deck of the walk segment
0 to 8 at 640 MHz at tt, private runs in build/s5).

- **The loop blocks that hang on the c taps.** The whole pfd (137 devices) and phase_sampler (314) were in
  the deck, though with the loop open only their input gates touch the line. The deck now holds those
  gates, from pfd's and phase_sampler's own subcircuits, with the gates or load that follow them, and the
  PFD's idle outputs as levels. The deck falls from 1,826 to 1,413 devices, model expansion to 4.3 s
  (plus 1.7 s of parsing), the walk segment from 231 to 176 s with two runs side by side, and the peak
  from 1.40 to 1.09 GB. Its edges stay within 0.8 ps of the whole deck's (clk_fine's mean 0.01 ps, the
  loop error 0.14 ps) once the band plates are fixed (note "Line and interpolator bench: the band plates
  in the operating point").
- **The operating point.** The direct Newton iteration fails on this deck from all nodes at 0 V, so every
  run went on to dynamic gmin stepping: 730 to 860 iterations and 18 to 21 s a run, more than the model
  expansion. A run that starts from another run's operating point as a nodeset needs 37 to 45 iterations
  and 1.3 to 1.5 s, and lands on the same point (within 0.28 mV at one divider node and 1e-7 V elsewhere,
  with the band, the mode and vctrl all changed from the run that gave the nodeset). The bench now starts
  a corner's or sample's first run with gmin stepping (noopiter) and every later run from that run's
  operating point.

A mismatch sample draws its random device values in the deck's order, so cutting the deck gave every
sample a different draw: sample 5's vcal moved from 0.8991 to 0.9057 V and its band 1 error at vcal from
+58.9 to +39.4 ps.

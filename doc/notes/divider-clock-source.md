# Divider: clk_logic from clk_in out of lock

The divider that makes clk_logic counted tap 6 in every state. The upward band search keeps its trials near
one period long at 640 MHz (note "Band search: the first trial stopped clk_logic at 640 MHz"), but an input
fast enough that band 0 at the window top loses its pulses stopped clk_logic in INIT. maadll_ctrl then froze
with init high, never reached the time-out, never set cal_failed, and its host port was dead with it.

## Where the old divider stopped

Whole core on transistors (schematic), the band search bench's deck with init high, band 0 and vctrl at the
window top, 50 ns (private runs, build/fast_input). The input is a multiple of the top of the corner's range
at 640 MHz (996, 879 and 1069 MHz at tt, ss and ff). clk_logic rising edges are counted in the last 25 ns,
where two are due.

| corner | 1.1 to 1.3 | 1.35 / 1.4 | 1.45 | 1.6 |
|---|---|---|---|---|
| tt | every edge | every edge | none; tap 8 dead, tap 6 swings 0.40 to 1.82 V | none; taps 6 to 8 dead |
| ss | every edge | not run | none, though every tap toggles | none; taps 6 to 8 dead |
| ff | every edge | every edge (1.35) | none; taps 7 and 8 dead | not run |

So the old part hung from about 1.4 times the top of the range, not 1.2 as the quick line decks had
suggested. At ss and 1.45 tap 6 still crosses vdd/2 on every period, yet the divider gives no edge; its
first stage was not probed.

The same deck with the divider moved onto tap 0 gave every edge at tt at 1.45, 1.6 and 1.8 and at ss at 1.45.
At ss and 1.6 (1.41 GHz) and 1.76 (1.55 GHz) it gave none, from tap 0 and, at 1.76 with vctrl pulled to
1.71 V and every tap toggling, from tap 6 as well. That is near the TSPC divider's own limit at ss: above
about 1.4 GHz there the part can neither calibrate nor report, whatever clocks the divider.

## Fix

johnson_divider counts tap 6 in lock and clk_in otherwise. The select is maadll_ctrl's locked status bit, a
new output of the logic and a new input of maadll_core. Tap 6 stays the clock in lock because the retimer
needs the counter's edge about T/4 ahead of the code-0 fine edge. Out of lock the outputs are not valid
anyway, and the sampler takes its taps on tap 0 and only its update on the strobe, so the band search, the
lock count and the time-out run on the input clock itself.

The clock inverter became an and-or-invert gate. With stacks of 0.84 um nfets the clock rose 228 ps after
tap 6 in the whole core at tt and 640 MHz, against 190 ps before, because the tap buffer's edge is slow (150 ps
from 20 to 80%); the divider bench, with a stiff tap, showed only 4 ps. The select load comes from the same
clock, and land_late at ss had 57 ps of margin to give. Stacks of 1.26 um give 189 ps. Tap 6 carries the
gate's input, 2.9 um of gate against the old inverter's 1.3 um; the characterisation's line deck and the
noise bench's input stages carry it, and the gate's other input on clk_in.

The switch comes a fixed delay after a clk_logic edge, but clk_in and tap 6 may be any time apart, so one
phase of the divider's clock may be short once, at lock and at loss of lock. The counter's self-correction
clears any state that this upsets within one 40 MHz cycle. No CI bench runs the switch itself: the
transistor benches hold locked at one level for a whole run. A private whole-core run at 640 MHz at tt and
at ss (pump on from the window top in band 0, locked switched six times at moments not tied to clk_logic,
build/fast_input/run_sw_*) gave no phase of the divider's clock shorter than 557 ps (tt) and 501 ps (ss),
and every clk_logic edge, 24.6 to 25.4 ns apart as the source's phase moved by the offset between clk_in
and tap 6. That covers a line near one period; a switch on a line far from it was not run.

## Attempts

1. The pump's enable as the select, with tap 0 as the other clock: the divider counted tap 6 in acquisition
   as well as in lock. In the whole core at tt, with the pump on from the window top at 1.45, 1.56 and 1.6
   times the top of the range, the pump pulled vctrl up to 1.6 to 1.7 V within 100 ns and tap 6 came back.
   The loop model did not: its PFD ignores reference edges until the first feedback edge since enable, and
   a line dead at tap 8 gives none, so vctrl stayed at the window top and clk_logic stayed stopped (the
   logic bench's fast input at tt, 1625 MHz, stopped for 962 cycles). The transistor PFD has the same start
   rule, so the hang rests on whether a first edge gets through.
2. locked as the select, tap 0 as the other clock. The band search bench's fast form met both rows at tt
   (1444 MHz) and ss (1275 MHz). At ff (1550 MHz) the sampler's outputs never left their reset state in
   INIT, so the vote read a short line; the band-0 trial then pulled vctrl toward vcal, where the reference
   buffer starves at that rate (tap 0 swung 0.12 to 1.83 V 45 ns into the trial and 1.08 to 1.90 V at 75
   ns), and clk_logic stopped after 5 of its 12 edges. The extra load on tap 0, and its copy on tap 8 for
   the PFD, also moved the line and interpolator bench's lock point at ss: static error -9.3 ps against
   -4.7 ps in the clean-clone CI run on 1425355, and midpoint 10.65 ps against 7.43 ps, over its 10 ps.
3. locked as the select, clk_in as the other clock, which is what the divider does now. In the fast form
   at ff the sampler now updates in INIT and reads taps 4 to 8 high (11111000), the vote skips the search,
   and acquisition follows with every clk_logic edge, as at tt and ss (below).

## Checks

- The logic bench's out-of-band case has a third input, 1.1 times the frequency at which the model's band 0
  at the window top loses tap 6 (1625 MHz at tt). With block figures from the clean-clone CI run on 1425355,
  it ends in cal_failed with vctrl held at the window top at tt, ss and ff. With the divider on tap 6 in
  every state it stops for 1002 cycles at tt and fails.
- The band search bench's fast form (`maadll_bench trial_fast`) runs the whole transistor core at 1.45 times
  the top of the range from INIT through the search to one acquisition stretch, with the Verilated
  controller, and counts clk_logic's missing edges (rows fast_input_clk_logic and fast_input_acquired, tt in
  CI, ss and ff in make sweeps). `signoff sim` of it at tt, ss and ff (1444, 1275 and 1550 MHz), not a
  sign-off: no edge missing, the search skipped from INIT's vote, acquisition reached in band 0, and
  clk_logic 16 input periods apart through the acquisition stretch while the pump took vctrl from the window
  top to 1.315, 1.155 and 1.634 V. 586, 544 and 746 s of CPU.

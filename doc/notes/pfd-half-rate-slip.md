# PFD: a long dn pulse in lock at ff and 320 MHz

The clean-clone CI run on aa01dfd carried pseudo-resistor keepers on the line's band plates (note "Line:
keepers on the band plates"). In that run the 320 MHz loop bench at ff locked within 10 ps by cycle 30 and
held there until cycle 54. Then vctrl fell from 0.924 to 0.866 V between 203.5 and 206 ns, the error
reached +447 ps, and the loop was back within 10 ps only at cycle 72, so lock_half_rate read 0.

The pump's supply current shows a single dn pulse about 2.5 ns long, most of a 3.125 ns period. Nothing
in the line called for it. tap 0 and tap 8 rose together at 202.377 ns and again at 205.518 ns, tap 7
(the PFD's early feedback) at 201.980 ns, and clk_logic rose at 202.040 ns. The pulse starts about 1.2 ns
after the rising edges, close to the taps' falling edges, so the PFD seems to have taken a wrong event
there rather than a phase error. We read this from the run's core_run.dat (supply currents, taps, vctrl
and clk_logic). The PFD's inner nodes were not saved, so the cause is not traced. The start latch and the
gated synchroniser clock added when the PFD was brought to its power share (note "PFD power brought to its
share") are the first suspects, because the same PFD locked at ff without the keepers in the run on
90453c9.

The keepers only move the line's edges by a few ps. A PFD that slips on such a change may also slip in
silicon, so the keepers were taken out and this stays open (pending pfd_half_rate_slip) until the PFD's
nodes are read through the same cycle.

## Rerun with the PFD's nodes saved

We reran the CI run's own deck (its header, cells and clock files, with the keepers) with the PFD's inner
nodes added to the saved vectors (private run build/slip). It did not repeat the CI run's trajectory. It
held vctrl near 0.912 V from 150 ns on, where the CI run held 0.923 V, and gave no dn pulse longer than
382 ps after the start (the longest three came at 37 to 43 ns, while the loop was still pulling in). So
the slip depends on something we have not pinned down between the two runs, and it could not be caught
with the PFD's nodes saved. The same bench on the line without keepers (private run build/revert,
`signoff sim signoff/maadll.toml loop_half --corner ff`) locked with a static error of 0.685 ps and a
20-cycle mean that moved by 0.63 ps.

## Second pulses while the clock is high

The rerun above did not use signoff's ngspice start-up file (`ngbehavior=hsa`, one thread), so its
trajectory left the CI run's at enable. With the start-up file the rerun follows its own run exactly. After
the line characterisation was split by band (note "CI ran past its two hours on the line characterisation")
the loop_half bench at ff started 1.2 mV lower (0.9320 V against 0.9332 V) and did not lock: its error
wandered by about ±10 ps from cycle 20 and reached +56 ps at cycle 65 (build/t_loop_half). We reran that
deck with the PFD's nodes saved, under the same start-up file, and it gave the same 8722 time points and the
same vctrl (0.9119 V at 230 ns).

The PFD's flops fire twice in some cycles. At 165.04 ns ref_clk and fb_clk rise, up and dn rise at 165.20
and 165.21 ns and the reset ends at 165.46 ns. Then up and dn rise again at 165.74 and 165.76 ns, while both
clocks are still high (they fall at 166.61 ns). Most such pairs cancel, but at 228.42 ns the second dn pulse
comes 177 ps before its up, and vctrl falls by about 7 mV. The flops' first-stage node is discharged by the
reset and then floats low for the rest of the clock-high phase, and once it creeps up the evaluate stack,
whose clock is still high, fires again. At 320 MHz that phase is 1.56 ns, twice as long as at 640 MHz. A
keeper on that node, or a first stage that holds it while the clock is high, has not been tried yet, so
lock_half_rate at ff is open.

# The drawn slice runs at 0.64 of schematic speed in band 0

The first drawn slice of dll_line, extracted by Magic with capacitance only, is much slower than the
schematic with its 2 fF estimated wire load on each output. Band 0 must reach 1.25 × 640 MHz at ss once
extracted, and the schematic line gives 878 MHz there, so the drawn line needs a factor of at least 0.91.

| drawing | corner | band | schematic (ps) | extracted (ps) | factor | run |
|---|---|---|---|---|---|---|
| first | tt | 0 | 121.6 | 198.5 | 0.613 | build/layout/slice_tt2 |
| first | tt | 7 | 233.4 | 305.9 | 0.763 | build/layout/slice_tt2 |
| first | ss | 0 | 139.0 | 224.1 | 0.620 | build/layout/slice_ss1 |
| first | ss | 7 | 292.9 | 373.0 | 0.785 | build/layout/slice_ss1 |
| nfets at the top of their row | tt | 0 | 121.6 | 190.5 | 0.639 | build/layout/slice_tt3 |
| nfets at the top of their row | tt | 7 | 233.4 | 297.6 | 0.784 | build/layout/slice_tt3 |
| nfets at the top of their row | ss | 0 | 139.0 | 215.3 | 0.646 | build/layout/slice_ss3 |
| nfets at the top of their row | ss | 7 | 292.9 | 363.8 | 0.805 | build/layout/slice_ss3 |

Each row is one cell's delay at vctrl = 1.3 V from layout/slice_delay.sp, extracted against the schematic
with its wire estimates.

The whole line, drawn as nine slices and extracted, confirms it. The line bench on it gives f_max_mhz =
613.5 at tt and 546.9 at ss in the first drawing (those run folders were not kept), and 638.6 and 568.9
with the nfets moved (build/layout/line_tt2 and build/layout/line_ss2), against 997 and 878 MHz on the
schematic. At ff it gives 671.6 MHz (build/layout/line_ff2) against 1073 MHz. So range_640_drawn (at least
640 MHz) fails at tt and ss and holds at ff.

## Cause

In the first drawing pex gave 8.3 fF of wiring on op and 8.2 fF on on, against the 2 fF that the schematic
assumes, and the next slice adds 1.1 to 1.3 fF of its input wiring to each. Of that, 1.69 fF lay between
op and on, which counts about twice because the two swing in opposite directions, and 2.97 fF went to vss.
The rest is spread over vdd, the bias nets, the band switch nodes and the tap inputs.
layout/net_shapes.py, a KLayout trace of the nets, found about 16 um of poly on op outside the devices,
mostly four gates (three dummies and one of the pair) that each crossed the 3.6 um between a small nfet at
the bottom of its row and its pfet. It also found about 13 um of li in drain columns, a 12 um met2 track
along the slice and a met4 riser of about 1.8 um² from the capacitors.

To see how much of the loss is the output wiring, copies of the first extracted netlist were simulated
through a private configuration whose extracted key points at them, at tt. With every wiring capacitor on
op and on removed (build/layout/study/run_no_output_wiring), band 0 takes 133.1 ps, a factor of 0.914, and
band 7 232.4 ps, 1.004. With those capacitors halved (build/layout/study/run_half_output_wiring), band 0
takes 165.7 ps, a factor of 0.734. So the output wiring is the whole loss, at about 8 ps a cell for each
fF taken off each output, and even a slice with none would only just reach 0.91.

## Fix

The small nfets now sit at the top of their row, so their gates cross only the 2.3 um channel. That takes
op to 7.4 fF of wiring (1.47 fF of it to on) and the factor to 0.639 at tt and 0.646 at ss. A tighter
slice can recover more, for example by moving the MIMs nearer the drains, and one with half the output
wiring would bring the drawn line near 640 MHz at ss, but no layout reaches 0.91. The line's nodes must be
lighter in the schematic, or its top current higher, before the line is drawn again, and about 9 fF per
node of wiring belongs in the node budget in place of the 2 fF estimate.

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
slice can recover more, for example by moving the MIMs nearer the drains, but even a slice with none of
the output wiring would only reach about 0.91, so the layout alone can't close it.

We therefore tried raising the top current instead of fighting for the last fF. The trial sizing takes
the heads and feet of dll_line_cell, dll_slice and dll_line_end from 7 um and 3.5 um to 17.5 um and
8.75 um, and the pair's head and foot from 0.9 um and 0.45 um to 2.2 um and 1.1 um. It was drawn (five
fingers each) and simulated in private copies of the script and the circuits, and it is not adopted: the
committed script and circuits keep the old sizes, for the power reason at the end of this note. The heads and feet only
touch vhp, vhn, vfp and vfn, so op and on get no heavier, and in a given band the power at lock does not
grow with them. The slice becomes 18.3 um wide. The MIM risers move to stay clear of the wider columns,
and the on riser now lands on the pair's on contact.

The wider slice extracts to 7.66 fF on op and 7.62 fF on on (1.42 fF between them), and the next slice
adds 1.45 fF and 1.34 fF of input wiring (build/line/signoff_slice). The estimate in the trial
schematic was 9 fF on each output in place of 2 fF.

| corner | band | vctrl | drawn cell (ps) | run |
|---|---|---|---|---|
| tt | 0 | 1.3 V | 115.4 | build/line/slice175_tt |
| tt | 7 | 1.3 V | 177.1 | build/line/slice175_tt |
| ss | 0 | 1.3 V | 141.7 | build/line/slice175_ss |
| ss | 7 | 1.3 V | 235.6 | build/line/slice175_ss |

Band 0 at ss must stay under 156 ps a cell for 800 MHz over the eight cells between tap 0 and tap 8. The
factor against a schematic of the same sizes with 2 fF estimates stays at 0.64 in band 0 and 0.80 in band
7, as the wiring is unchanged. An intermediate step of 14 um heads gave 152.6 ps at ss
(build/line/slice_ss), too close to the limit once the line's own spread is added.

## The whole line with the wider heads

The nine-slice line with these sizes is DRC clean in both decks and matches LVS (350 devices, 36 ports),
with 540.6 fF of wiring and 2875.2 um² of area. Extracted, it gives the following in the line bench. The
first three rows come from `signoff run` on the line's own configuration (build/line/signoff_line), and
the last from a private configuration with an extra ss corner at -40 °C (build/line/line_ss_cold).

| corner | f_max (MHz) | f_min (MHz) | band overlap | 640 MHz lock | alpha at 640 MHz | line power at 640 MHz |
|---|---|---|---|---|---|---|
| tt | 1069.0 | 162.1 | 97.6% | band 3, 0.860 V | 0.089 | 1.81 mW |
| ss, 85 °C | 871.9 | 195.7 | 94.7% | band 2, 0.921 V | 0.040 | 1.60 mW |
| ff, -40 °C | 1274.8 | 87.7 | 99.3% | band 4, 0.891 V | 0.141 | 2.05 mW |
| ss, -40 °C | 834.3 | not read | 99.7% | band 0, 0.912 V | 0.073 | 1.32 mW |

So band 0 of the drawn line passes 800 MHz at ss with 9% to spare at 85 °C and 4% at -40 °C, and the
lowest band still reaches well below 320 MHz. At ss and -40 °C the bias gives only 0.37 uA at 0.5 V, and
bands 4 to 7 take longer than the bench's 60 ns window there, so that run has no f_min. It is far below
320 MHz, because band 3 already takes 51.6 ns.

The trial schematic of the line, with the wider heads and 9 fF on each output, gives f_max = 994.5 MHz,
f_min = 221.3 MHz and 92.9% band overlap at ss (build/line/sch_k175_ss). That is 14% above the extracted
line, because a lumped load to vss counts the 1.42 fF between op and on only once, so the schematic alone
does not show the margin at 800 MHz.

Note that a faster line moves every lock point down the window, and the bench locks in the band whose
point is nearest vcal. At 640 MHz that is now band 2 or 3 at tt and ss (band 0 before), so each node
carries more band capacitance at lock. That costs power at lock, and it is also why alpha at 640 MHz falls
to 0.040 at ss, the same effect that kept the head ratio at 7 in the note on the line's loop gain. The
heads and feet also put 2.5 times the gate area on vbn and vbp, which lowers the pole of line_bias's
diodes by about that much.

This is not free. The loop bench at tt on the trial schematic (build/line/loop_tt) locks in band 5 at
0.893 V with 5.9 ps of static error and settles in 36 cycles, but draws 4.19 mW against the
specification's 4 mW, of which the line takes 2.26 mW. So the sizing meets the speed need and fails the
power row, and the lock band (or the band search's aim at vcal) must come down before it can be adopted.
That is the next attempt: aim the band search so that 640 MHz locks in the lightest band that still
leaves the window's margin, and size the heads for that band alone.

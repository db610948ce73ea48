# dll_line layout

The delay line is drawn by a gdstk script, layout/dll_line.py, because it is the block most sensitive to
parasitics. One slice holds one delay cell of circuits/dll_slice.spice: the two starved inverters with
their heads and feet, the cross-coupled pair with its own head and foot, the three band capacitors and
their switches on each output, the three tap buffers on `on` and the three dummies on `op`. The line is
nine slices in a row and the end load, dll_line_end, at the right.

`make gds` writes build/gds/dll_slice.gds and build/gds/dll_line.gds. `make gds-png` redraws
doc/img/dll_slice_layout.png from the slice. Nothing under build/ is committed. layout/net_shapes.py
prints the wiring of named nets layer by layer, which shows what loads a node
(`$PYTHON_EXE layout/net_shapes.py build/gds/dll_slice.gds op on`).

## Floor plan

A slice is 15 um wide and 16.53 um tall, so slices abut at a 15 um pitch. From the bottom up it holds:

| y (um) | what is placed there |
|---|---|
| -6.0 | vss rail of the band bank (met1 on a p tap) |
| -5.1 to -1.6 | band capacitors in two rows, with their switches and the band0 to band2 tracks (met2) |
| 0.0 | vss rail of the cells |
| 1.1 to 2.85 | nfets, each at the top of the row |
| 3.15 to 4.8 | channel: on and ip at 3.15, vbn pieces at 3.7, op and in at 4.25, vbp pieces at 4.8 (met2) |
| 5.15 to 8.65 | pfets, in the n-well |
| 9.7 | vdd rail (met1 on an n tap) |

The columns run from left to right as the p-side head and foot, the two input inverters, the n-side head
and foot, the pair's head and foot, the cross-coupled pair and three tap-buffer pairs (tapa and tapb,
dummy0 and dummy1, tapc and dummy2). The heads are drawn as two fingers of 3.5 um and the feet as two
fingers of 1.75 um, which LVS merges back into the schematic's 7 um and 3.5 um. Every other device is one
finger at the schematic's size. No size was changed to draw it.

in and ip enter at the left edge on met2. op and on leave at the right edge on the ip and in tracks, so
the next slice takes them without any wiring between slices. on crosses over op on met3 near the edge. vbn
and vbp run the whole width on met3 (y = 2.0 and 7.0) and drop to short met2 pieces over each head and
foot, because a met2 bias rail beside op and on for the whole width would load them.

The MIM capacitors of op are on the left half of the bank and those of on on the right. Their top plates
(met4) join on a met4 riser that lands on the op or on track, and their bottom plates (met3) go to the
switch drains. The switches sit at the plate ends, their gates on the band tracks.

## Checks

The checks run through signoff on private configurations of kind analog, one with dll_slice alone and one
with dll_line, with the schematic of the slice as it is in circuits/dll_slice.spice. The line was checked
against a netlist of nine dll_slice instances and dll_line_end without wire loads, because
circuits/dll_line.spice still carries its estimated wire loads and those fail LVS as ideal elements.

| cell | KLayout deck | Magic full rules | LVS | area | wiring (pex, C only) |
|---|---|---|---|---|---|
| dll_slice | 0 errors | 0 errors | 38 devices, 14 ports match | 247.95 um² | 47.53 fF |
| dll_line | 0 errors | 0 errors | 350 devices, 36 ports match, port order as dll_line | 2330.7 um² | 437.7 fF |

These come from `signoff run CONFIG --only drc,lvs,pex` on each (reports in build/signoff/dll_slice and
build/signoff/dll_line_drawn). Antenna and density rules were not run.

## Extraction factor

layout/slice_delay.sp drives four slices in a chain from ref_buffer and line_bias, each slice loaded with
the line bench's tap loads and the last with dll_line_end. Beside it, an equal chain of dll_line_cell and
dll_line_taps, the schematic with its estimated wire loads, is run from its own buffer and bias. Cells 2
and 3 are read from tap 1 to tap 3 on the second clock edge, and rise and fall are averaged. The factor is
the schematic delay over the drawn delay, so it is the drawn line's speed as a share of the schematic's.
The bench runs in a configuration that lists dll_slice with its layout and ref_buffer and line_bias as
schematics, so signoff simulates the slice as Magic extracts it (capacitance only).

| corner | band | vctrl | schematic (ps) | extracted (ps) | factor |
|---|---|---|---|---|---|
| tt | 0 | 1.3 V | 121.6 | 190.5 | 0.639 |
| tt | 0 | 0.9 V | 196.0 | 314.2 | 0.624 |
| tt | 7 | 1.3 V | 233.4 | 297.6 | 0.784 |
| tt | 7 | 0.9 V | 392.9 | 505.9 | 0.776 |
| ss | 0 | 1.3 V | 139.0 | 215.3 | 0.646 |
| ss | 0 | 0.9 V | 194.7 | 309.2 | 0.630 |
| ss | 7 | 1.3 V | 292.9 | 363.8 | 0.805 |
| ss | 7 | 0.9 V | 426.8 | 537.3 | 0.794 |
| ff | 0 | 1.3 V | 111.9 | 178.9 | 0.625 |
| ff | 0 | 0.9 V | 214.0 | 349.8 | 0.612 |
| ff | 7 | 1.3 V | 196.5 | 260.1 | 0.755 |
| ff | 7 | 0.9 V | 392.1 | 524.2 | 0.748 |

These are from `signoff sim CONFIG slice --corner tt`, `--corner ss` and `--corner ff` (runs
build/layout/slice_tt3, build/layout/slice_ss3 and build/layout/slice_ff3). Band 0 loses most, because its
node has the least device capacitance to hide the wiring behind. doc/notes/layout-slice-extraction.md
explains where the wiring is and what it means for the 640 MHz range. The whole line, extracted, gives
f_max_mhz = 638.6 at tt, 568.9 at ss and 671.6 at ff in the line bench (build/layout/line_tt2,
line_ss2 and line_ff2), against at least 640 MHz. Those are read at vctrl 1.3 V, above the lock window's
top, and in the loop the extracted line fails 640 MHz at every corner.

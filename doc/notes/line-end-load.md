# Tap 8 came early because cell 8 had no load

Cells 1 to 7 each drive the next cell's input stage, but cell 8 drove only its tap buffers and dummies. Cell 8 ran about 20% faster than the others (tt, band 0: 115 ps against 142 ps at vctrl = 1.3 V), which puts tap 8 early and makes the last tap step short.

dll_line now ends in dll_line_end, a copy of one cell's two starved input inverters with their heads and feet, so cell 8 sees the same load as the others.

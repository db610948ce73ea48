# Half-switched edges at the bottom of the window

At ff and vctrl = 0.5 V the bias current is about 3.2 uA, and a foot carries only about a third of its mirrored 22 uA during an edge, because the inverter NMOS above it is still driven by the previous cell's slow ramp. A cell then takes 3 to 6 ns and its edges take longer still. With a 12.5 ns clock the outputs of cell 2 met at mid-rail, the input turned around, and the cross-coupled pair pulled them back, so no edge reached tap 8 and the bench's measures failed.

The lock points never come near 0.5 V, so the line was left as it is. The bench measures the 0.5 V points on the first edges of a 60 ns clock, with 100 ns after the falling edge for it to pass. At ff the line is then 51 to 76 ns long at 0.5 V.

# A plain current floor did not keep the line running through a clock gap

With clk_in paused in lock, DN stays on and vctrl falls until the starved line passes no edge, so tap 6
and clk_logic stop. The first fix added a fixed 8 uA under every bias copy. In the clock-gap bench at tt
the replica cell then only swung from 0 to 0.9 V within a half period, so no edge left tap 0 after the gap.
A floor large enough to pass clk_in in every band (about 20 uA) would also sit under the whole window and
lift the slowest band's lowest frequency to about 320 MHz, so it could not stay.

Fix: a PMOS pair in line_bias steers 20 uA into the vbn diode only when vctrl is below about 0.35 V
(0.2 vdd) and dumps it to vss inside the window. The clock-gap bench (loop_gap) now sees tap 8 and
clk_logic toggle to the end of the run after a 100 ns gap at tt, and the line bench still gives 1006 MHz
to 78 MHz at tt.

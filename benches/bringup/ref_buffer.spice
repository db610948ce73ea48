* ref_buffer, behavioural stand-in for bring-up
.subckt ref_buffer clk_in vbn vbp ref_p ref_n vdd vss
Bp ref_p vss V = v(clk_in, vss)
Bn ref_n vss V = v(vdd, vss) - v(clk_in, vss)
.ends ref_buffer

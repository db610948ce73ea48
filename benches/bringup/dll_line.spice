* dll_line, behavioural stand-in for bring-up
* starved inverter: constant current into the load until the rail
.subckt line_stage in out vbn vdd vss
.param ks=8
Bs out vss I = ks * max(v(vbn, vss) - 0.4, 1e-3) / 24k
+ * (v(in, vss) > 0.5 * v(vdd, vss) ? tanh(v(out, vss) / 0.05) : -tanh((v(vdd, vss) - v(out, vss)) / 0.05))
Cs out vss 20f
Rs out vss 100meg
.ends line_stage

.subckt line_cell in out vbn vdd vss
x1 in mid vbn vdd vss line_stage
x2 mid out vbn vdd vss line_stage
.ends line_cell

.subckt dll_line ref_p ref_n vbn vbp band0 band1 band2 tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c
+ tap3a tap3b tap3c tap4a tap4b tap4c tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd vss
x0 ref_p o0 vbn vdd vss line_cell
x1 o0 o1 vbn vdd vss line_cell
x2 o1 o2 vbn vdd vss line_cell
x3 o2 o3 vbn vdd vss line_cell
x4 o3 o4 vbn vdd vss line_cell
x5 o4 o5 vbn vdd vss line_cell
x6 o5 o6 vbn vdd vss line_cell
x7 o6 o7 vbn vdd vss line_cell
x8 o7 o8 vbn vdd vss line_cell
E0a tap0a vss o0 vss 1
E0b tap0b vss o0 vss 1
E0c tap0c vss o0 vss 1
E1a tap1a vss o1 vss 1
E1b tap1b vss o1 vss 1
E1c tap1c vss o1 vss 1
E2a tap2a vss o2 vss 1
E2b tap2b vss o2 vss 1
E2c tap2c vss o2 vss 1
E3a tap3a vss o3 vss 1
E3b tap3b vss o3 vss 1
E3c tap3c vss o3 vss 1
E4a tap4a vss o4 vss 1
E4b tap4b vss o4 vss 1
E4c tap4c vss o4 vss 1
E5a tap5a vss o5 vss 1
E5b tap5b vss o5 vss 1
E5c tap5c vss o5 vss 1
E6a tap6a vss o6 vss 1
E6b tap6b vss o6 vss 1
E6c tap6c vss o6 vss 1
E7a tap7a vss o7 vss 1
E7b tap7b vss o7 vss 1
E7c tap7c vss o7 vss 1
E8a tap8a vss o8 vss 1
E8b tap8b vss o8 vss 1
E8c tap8c vss o8 vss 1
.ends dll_line

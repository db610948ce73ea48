* tap_mux, behavioural stand-in for bring-up
.subckt tap_mux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b
+ tap7b tap8b sela0 sela1 sela2 selb0 selb1 selb2 load half_rate reset_n vbn vbp band0 band1 band2 out_a out_b vdd vss
Ea out_a vss tap0a vss 1
Eb out_b vss tap0a vss 1
.ends tap_mux

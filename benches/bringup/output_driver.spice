* output_driver, behavioural stand-in for bring-up
.subckt output_driver in out vdd vss
Rd in out 100
.ends output_driver

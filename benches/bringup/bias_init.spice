* bias_init, behavioural stand-in for bring-up
.subckt bias_init init cal_hold vctrl vdd vss
.ends bias_init

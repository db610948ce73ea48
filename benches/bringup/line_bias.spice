* line_bias, behavioural stand-in for bring-up
* cell current k*(vctrl - 0.4)/24k, passed on as vbn = vbp = vctrl
.subckt line_bias vctrl vbn vbp ipump vdd vss
Ebn vbn vss vctrl vss 1
Ebp vbp vss vctrl vss 1
Bpump ipump vss I = max(v(vctrl, vss) - 0.4, 0) / 24k
.ends line_bias

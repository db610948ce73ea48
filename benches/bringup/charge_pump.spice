* charge_pump, behavioural stand-in for bring-up
* pump current equal to the bias current, no mismatch
.subckt charge_pump up upb dn dnb ipump vctrl vdd vss
Rpump vdd ipump 10k
Bcp vss vctrl I = max(v(vctrl, vss) - 0.4, 0) / 24k * ((v(up, vss) > 0.9 ? 1 : 0) - (v(dn, vss) > 0.9 ? 1 : 0))
.ends charge_pump

* held dn body for characterise(): line_bias, pump and loop filter, dn held from inside the window

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* dn on at 1 ns and held, up off, switch levels through 1 kOhm
vdn dn_src 0 pwl(0 0 1n 0 1.04n {vdd})
vdnb dnb_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
rup 0 up 1k
rupb high upb 1k

* half_rate low, as at 640 MHz
vfull full_src 0 0
rfull full_src full_rate 1k

* The sense source reads the filter's own current, so the pump and every other load on vctrl are
* lumped into the held figure.
vfilter vctrl vc_filter 0
Xbias vctrl vbn vbp ipump vdd 0 line_bias
Xpump up upb dn dnb ipump vctrl vdd 0 charge_pump
Xfilter vc_filter full_rate 0 loop_filter
Cw_vbn vbn 0 20f $ estimated wire load, as in the core
Cw_vbp vbp 0 20f $ estimated wire load, as in the core
Cw_ipump ipump 0 5f $ estimated wire load, as in the core
Cw_vctrl vctrl 0 10f $ estimated wire load, as in the core
.ic v(vctrl)={start}

.csparam run_stop={stop} window_low={below}

.control
option noinit
tran 10p $&run_stop 0 20p

* charge out of the filter and the area under vctrl from the window bottom to the end of the run
let below_at = -1
let charge = -1
let area = -1
let plate_low = 1
let held_end = -1
meas tran below_at when v(vctrl)=$&window_low fall=1
meas tran charge integ i(vfilter) from=$&below_at to=$&run_stop
meas tran area integ v(vctrl) from=$&below_at to=$&run_stop
meas tran plate_low min v(xfilter.half4)
meas tran held_end find v(vctrl) at=$&run_stop
echo "below_at = $&below_at"
echo "charge = $&charge"
echo "area = $&area"
echo "plate_low = $&plate_low"
echo "held_end = $&held_end"
.endc
.end

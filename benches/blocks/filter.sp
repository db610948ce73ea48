* loop filter body for characterise(): capacitance at 1 MHz with half_rate low and high

vdd vdd 0 {vdd}

* half_rate low and high, static through 1 kOhm
vfull_level full_level 0 0
rfull full_level full_rate 1k
vhalf_level half_level 0 {vdd}
rhalf half_level half_rate 1k

* each filter on its own source
vfull vc_full 0 dc {bias} ac 1
vhalf vc_half 0 dc {bias} ac 1
Xfull vc_full full_rate 0 loop_filter
Xhalf vc_half half_rate 0 loop_filter

.csparam frequency={frequency}

.control
option noinit
ac lin 1 $&frequency $&frequency
let full = abs(imag(i(vfull)))/(2*pi*frequency)
let half = abs(imag(i(vhalf)))/(2*pi*frequency)
echo "filter_full = $&full"
echo "filter_half = $&half"
.endc
.end

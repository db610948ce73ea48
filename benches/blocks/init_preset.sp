* bias_init body for characterise(): presets and their steps into the loop filter

vdd vdd 0 {vdd}

* init and cal_hold step high at 20 ns through 1 kOhm, each on its own copy
vinit_step init_src 0 pulse(0 {vdd} 20n 50p 50p 1 2)
rinit init_src init 1k
vcal_step cal_src 0 pulse(0 {vdd} 20n 50p 50p 1 2)
rcal cal_src cal_hold 1k
vlow low_src 0 0
rinit_off low_src init_off 1k
rcal_off low_src cal_off 1k

* half_rate low
vfull full_src 0 0
rfull full_src full_rate 1k

* init from the window bottom, cal_hold from the window top
Xinit init cal_off vc_init vdd 0 bias_init
Xinit_filter vc_init full_rate 0 loop_filter
Xcal init_off cal_hold vc_cal vdd 0 bias_init
Xcal_filter vc_cal full_rate 0 loop_filter
.ic v(vc_init)=0.5 v(vc_cal)=1.3

.csparam run_stop={stop}

.control
option noinit
tran 0.2n $&run_stop 0 0.5n

* settled value, its drift over the last fifth of the run, and the area under the response after the step
let step_at = 20e-9
let check_at = 0.8*run_stop
let window = run_stop - step_at
echo "window = $&window"
foreach side init cal
  let start = -1
  let final = -1
  let check = -1
  let area = -1
  meas tran start find v(vc_$side) at=$&step_at
  meas tran final find v(vc_$side) at=$&run_stop
  meas tran check find v(vc_$side) at=$&check_at
  meas tran area integ v(vc_$side) from=$&step_at to=$&run_stop
  echo "start_$side = $&start"
  echo "final_$side = $&final"
  echo "check_$side = $&check"
  echo "area_$side = $&area"
end
.endc
.end

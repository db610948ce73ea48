* pump current body for characterise(): line_bias feeding charge_pump, DC sweep of vctrl

* supply and swept vctrl
vdd vdd 0 {vdd}
vsweep vctrl 0 0.9
vhigh high 0 {vdd}

* line_bias feeding the pump, as in the core. The zero-volt sources read ipump and the pump's current
* into vctrl.
.subckt pump_current_pair vctrl up upb dn dnb vdd vss
vpump vctrl vc_pump 0
vbias ip_pump ip_bias 0
Xbias vc_pump vbn vbp ip_bias vdd vss line_bias
Xpump up upb dn dnb ip_pump vc_pump vdd vss charge_pump
Cw_vbn vbn vss 20f $ estimated wire load, as in the core
Cw_vbp vbp vss 20f $ estimated wire load, as in the core
Cw_ipump ip_pump vss 5f $ estimated wire load, as in the core
.ends pump_current_pair

* up held on, switch levels static through 1 kOhm
rup_up high up_up 1k
rup_upb 0 up_upb 1k
rup_dn 0 up_dn 1k
rup_dnb high up_dnb 1k
Xup vctrl up_up up_upb up_dn up_dnb vdd 0 pump_current_pair

* dn held on
rdn_up 0 dn_up 1k
rdn_upb high dn_upb 1k
rdn_dn high dn_dn 1k
rdn_dnb 0 dn_dnb 1k
Xdn vctrl dn_up dn_upb dn_dn dn_dnb vdd 0 pump_current_pair

* both currents on the dump, as between pulses
ridle_up 0 idle_up 1k
ridle_upb high idle_upb 1k
ridle_dn 0 idle_dn 1k
ridle_dnb high idle_dnb 1k
Xidle vctrl idle_up idle_upb idle_dn idle_dnb vdd 0 pump_current_pair

.csparam sweep_from={sweep_from} sweep_to={sweep_to} sweep_step={sweep_step}

.control
option noinit
dc vsweep $&sweep_from $&sweep_to $&sweep_step

* A current into vctrl reads negative on the sense source, which points from vctrl into the pump.
let up = -i(v.xup.vpump)
let down = i(v.xdn.vpump)
let bias = i(v.xidle.vbias)
let points = length(v(vctrl))
let point = 0
set mark = "_p"
while point lt points
  let value = v(vctrl)[point]
  echo "vctrl$mark$&point = $&value"
  let value = bias[point]
  echo "bias$mark$&point = $&value"
  let value = up[point]
  echo "up$mark$&point = $&value"
  let value = down[point]
  echo "down$mark$&point = $&value"
  let point = point + 1
end
.endc
.end

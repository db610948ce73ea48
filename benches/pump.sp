* pump testbench: charge_pump currents, mismatch and dump error over the window, loop_filter in both modes
* The net charge behind the pfd and the bias_init presets are transients, in pump_transient.sp, a recorded run
* outside CI (make pump-transient), since no row reads them.

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* ipump sinks
* An NMOS mirror stands in for line_bias, so the ipump node can't be pulled below ground. The zero-volt
* source in each sink reads the current that the pump really gets.
.subckt bench_sink set out vss
XMdiode set set vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMout drain set vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsense out drain 0
.ends bench_sink

* static currents
* One pump steers up only, one dn only, and one has both switches on the dump.
ib_up vdd set_up 20u
Xsink_up set_up ip_up 0 bench_sink
vctrl_up vc_up 0 0.9
Xcp_up high 0 0 high ip_up vc_up vdd 0 charge_pump
ib_dn vdd set_dn 20u
Xsink_dn set_dn ip_dn 0 bench_sink
vctrl_dn vc_dn 0 0.9
Xcp_dn 0 high high 0 ip_dn vc_dn vdd 0 charge_pump
vdd_off vdd_off 0 {vdd}
ib_off vdd set_off 20u
Xsink_off set_off ip_off 0 bench_sink
vctrl_off vc_off 0 0.9
Xcp_off 0 high 0 high ip_off vc_off vdd_off 0 charge_pump

* loop_filter alone, full rate and half rate
* half_rate comes through 1 kOhm like the other static controls of the core.
vac_lf vc_lf 0 dc 0.9 ac 1
Xlf vc_lf 0 0 loop_filter
vac_lf_half vc_lf_half 0 dc 0.9 ac 1
rhalf high half_rate_lf 1k
Xlf_half vc_lf_half half_rate_lf 0 loop_filter

.control
* currents, mismatch and dump error over the window
* An op that fails to converge leaves the previous plot current, so every point checks that the plot holds
* its own vctrl and two positive currents. A point that fails is counted, and the window figure is then left
* out so that its row fails.
let window_worst = 0
let points_failed = 0
foreach ib 20 40
  let ib_value = $ib*1e-6
  alter ib_up dc = $&ib_value
  alter ib_dn dc = $&ib_value
  alter ib_off dc = $&ib_value
  foreach vmv 500 600 700 800 900 1000 1100 1200 1300
    let vctrl_value = $vmv*1e-3
    alter vctrl_up dc = $&vctrl_value
    alter vctrl_dn dc = $&vctrl_value
    alter vctrl_off dc = $&vctrl_value
    op
    let i_up = 1e6*i(vctrl_up)
    let i_dn = -1e6*i(vctrl_dn)
    let i_ref = 1e6*i(v.xsink_up.vsense)
    let point_ok = 1
    if abs(v(vc_up) - vctrl_value) > 1e-6
      let point_ok = 0
    end
    if abs(v(vc_off) - vctrl_value) > 1e-6
      let point_ok = 0
    end
    if i_up <= 0
      let point_ok = 0
    end
    if i_dn <= 0
      let point_ok = 0
    end
    if point_ok = 0
      let points_failed = points_failed + 1
      echo "pump point $ib uA $vmv mV failed"
    else
      let mismatch = 200*(i_up - i_dn)/(i_up + i_dn)
      let dump_error = 1000*(v(xcp_off.dump) - v(vc_off))
      echo "up_ua_{$ib}ua_{$vmv}mv = $&i_up"
      echo "dn_ua_{$ib}ua_{$vmv}mv = $&i_dn"
      echo "ipump_ua_{$ib}ua_{$vmv}mv = $&i_ref"
      echo "mismatch_pct_{$ib}ua_{$vmv}mv = $&mismatch"
      echo "dump_error_mv_{$ib}ua_{$vmv}mv = $&dump_error"
      if abs(mismatch) > window_worst
        let window_worst = abs(mismatch)
      end
      if $vmv = 900
        let power = -1e6*v(vdd_off)*i(vdd_off)
        if $ib = 20
          echo "pump_power_uw = $&power"
        else
          echo "pump_power_40ua_uw = $&power"
        end
      end
    end
  end
end
echo "mismatch_points_failed = $&points_failed"
if points_failed = 0
  echo "mismatch_window_pct = $&window_worst"
end

* filter capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_lf = 1e12*abs(imag(i(vac_lf)))/(2*pi*1e6)
let c_lf_half = 1e12*abs(imag(i(vac_lf_half)))/(2*pi*1e6)
echo "loop_filter_pf = $&c_lf"
echo "loop_filter_half_pf = $&c_lf_half"
.endc
.end

* pump testbench: charge_pump currents over the window, net charge behind the pfd, bias_init presets, loop_filter in both modes

.param period=1562.5p edge=40p t_ref=200p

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

* pfd at zero phase error driving three pumps
.subckt bench_clock src out vdd vss
Rsrc src in 200
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw out vss 3f
.ends bench_clock

* This part has its own supply, held at 0 V through the DC sweep. With it powered, every op of the whole
* deck falls back to a transient op that takes minutes at ff, because the pfd's dynamic nodes have no DC
* state.
vdd_pfd vdd_pfd 0 {vdd}
vref src_ref 0 pulse(0 {vdd} {t_ref} {edge} {edge} {period/2-edge} {period})
vfb src_fb 0 pulse(0 {vdd} {t_ref+period} {edge} {edge} {period/2-edge} {period})
Xck_ref src_ref ref vdd_pfd 0 bench_clock
Xck_fb src_fb fb vdd_pfd 0 bench_clock
vfb_early src_fb_early 0 pulse(0 {vdd} {t_ref+period-period/8} {edge} {edge} {period/2-edge} {period})
Xck_fb_early src_fb_early fb_early vdd_pfd 0 bench_clock
Xpfd ref fb fb_early vdd_pfd up upb dn dnb vdd_pfd 0 pfd
ib_500 vdd set_500 20u
Xsink_500 set_500 ip_500 0 bench_sink
vctrl_500 vc_500 0 0.5
Xcp_500 up upb dn dnb ip_500 vc_500 vdd_pfd 0 charge_pump
ib_900 vdd set_900 20u
Xsink_900 set_900 ip_900 0 bench_sink
vctrl_900 vc_900 0 0.9
Xcp_900 up upb dn dnb ip_900 vc_900 vdd_pfd 0 charge_pump
ib_1300 vdd set_1300 20u
Xsink_1300 set_1300 ip_1300 0 bench_sink
vctrl_1300 vc_1300 0 1.3
Xcp_1300 up upb dn dnb ip_1300 vc_1300 vdd_pfd 0 charge_pump

* bias_init on the full-rate loop_filter: init from the window bottom, cal_hold from the top, and a hold with both low
vinit init 0 pulse(0 {vdd} 20n 50p 50p 1 2)
vcal cal 0 pulse(0 {vdd} 20n 50p 50p 1 2)
Xbi_init init 0 vc_init vdd 0 bias_init
Xlf_init vc_init 0 0 loop_filter
Xbi_cal 0 cal vc_cal vdd 0 bias_init
Xlf_cal vc_cal 0 0 loop_filter
vdd_hold vdd_hold 0 {vdd}
Xbi_hold 0 0 vc_hold vdd_hold 0 bias_init
Xlf_hold vc_hold 0 0 loop_filter
.ic v(vc_init)=0.5 v(vc_cal)=1.3 v(vc_hold)=0.9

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
alter vdd_pfd dc = 0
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
    let vdd_value = v(vdd)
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

* net charge per cycle behind the pfd, as ps of pump current
* The dump buffer and the replica servo settle for about 15 cycles from the operating point, so the window
* starts at cycle 18. The run stops 0.2 ns after the window. Keep the 2 ps step, because 10 ps moves these
* figures by 3 to 5 ps.
alter vdd_pfd dc = $&vdd_value
tran 2p 34.8n
let t_from = 200e-12 + 18*1562.5e-12
let t_to = t_from + 4*1562.5e-12
foreach vmv 500 900 1300
  meas tran q_$vmv integ i(vctrl_$vmv) from=t_from to=t_to
  meas tran ib_$vmv avg i(v.xsink_{$vmv}.vsense) from=t_from to=t_to
  let net = 1e12*q_$vmv/4/ib_$vmv
  echo "net_ps_{$vmv}mv = $&net"
end

* presets, with the clocks stopped so the long run takes large steps
alter @vref[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vfb[pulse] = [ 0 0 0 40p 40p 1 2 ]
tran 0.5n 520n uic
meas tran v_init find v(vc_init) at=500n
meas tran v_cal find v(vc_cal) at=500n
let init_target = v_init - 1m
let cal_target = v_cal + 1m
meas tran t_init when v(vc_init)=init_target rise=1
meas tran t_cal when v(vc_cal)=cal_target fall=1
let settle_init = 1e9*(t_init - 20e-9)
let settle_cal = 1e9*(t_cal - 20e-9)
meas tran i_hold avg i(vdd_hold) from=400n to=500n
let standing = -1e6*i_hold
meas tran v_hold_start find v(vc_hold) at=20n
meas tran v_hold_end find v(vc_hold) at=520n
let drift = 1000*(v_hold_end - v_hold_start)/0.5
echo "preset_init_v = $&v_init"
echo "preset_cal_v = $&v_cal"
echo "settle_init_ns = $&settle_init"
echo "settle_cal_ns = $&settle_cal"
echo "bias_init_ua = $&standing"
echo "hold_drift_mv_per_us = $&drift"

* filter capacitance at 1 MHz
* The pfd part is switched off again first. Powered, it sends this op to the transient fallback, which
* costs more than the whole DC sweep.
alter vdd_pfd dc = 0
ac lin 1 1meg 1meg
let c_lf = 1e12*abs(imag(i(vac_lf)))/(2*pi*1e6)
let c_lf_half = 1e12*abs(imag(i(vac_lf_half)))/(2*pi*1e6)
echo "loop_filter_pf = $&c_lf"
echo "loop_filter_half_pf = $&c_lf_half"
.endc
.end

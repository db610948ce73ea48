* pump transient testbench: net charge per cycle behind the pfd at zero phase error, and bias_init's presets
* on the full-rate loop_filter. A recorded run outside CI (make pump-transient): no row reads these figures.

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

* pfd at zero phase error driving three pumps
.subckt bench_clock src out vdd vss
Rsrc src in 200
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw out vss 3f
.ends bench_clock

* This part has its own supply, held at 0 V for the first op. With it powered, the op falls back to a
* transient op that takes minutes at ff, because the pfd's dynamic nodes have no DC state.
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

.control
* The pfd part's own supply is held at 0 V for the first op, which then converges, and powered for the runs.
alter vdd_pfd dc = 0
op
let vdd_value = v(vdd)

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

.endc
.end

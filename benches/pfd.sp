* pfd testbench: 640 MHz, fb offsets of +100, 0 and -100 ps, and starts with the line 100 ps and 10 ps short

.param period=1562.5p edge=40p
.param t_ref=200p

vdd vdd 0 {vdd}

* bench clocks
* Every clock is a 40 ps source edge behind 200 Ohm and two kit inverters like the line's tap buffers.
vref_p100 src_ref_p100 0 pulse(0 {vdd} {t_ref} {edge} {edge} {period/2-edge} {period})
vfb_p100 src_fb_p100 0 pulse(0 {vdd} {t_ref+period+100p} {edge} {edge} {period/2-edge} {period})
vref_0 src_ref_0 0 pulse(0 {vdd} {t_ref} {edge} {edge} {period/2-edge} {period})
vfb_0 src_fb_0 0 pulse(0 {vdd} {t_ref+period} {edge} {edge} {period/2-edge} {period})
vref_m100 src_ref_m100 0 pulse(0 {vdd} {t_ref} {edge} {edge} {period/2-edge} {period})
vfb_m100 src_fb_m100 0 pulse(0 {vdd} {t_ref+period-100p} {edge} {edge} {period/2-edge} {period})
vref_start src_ref_start 0 pulse(0 {vdd} {t_ref} {edge} {edge} {period/2-edge} {period})
vfb_start src_fb_start 0 pulse(0 {vdd} {t_ref+period-100p} {edge} {edge} {period/2-edge} {period})
vref_near src_ref_near 0 pulse(0 {vdd} {t_ref} {edge} {edge} {period/2-edge} {period})
vfb_near src_fb_near 0 pulse(0 {vdd} {t_ref+period-10p} {edge} {edge} {period/2-edge} {period})

* fb_early, the tap one cell ahead of fb, comes 7/8 of the line's delay after ref
vearly_p100 src_early_p100 0 pulse(0 {vdd} {t_ref+7*(period+100p)/8} {edge} {edge} {period/2-edge} {period})
vearly_0 src_early_0 0 pulse(0 {vdd} {t_ref+7*period/8} {edge} {edge} {period/2-edge} {period})
vearly_m100 src_early_m100 0 pulse(0 {vdd} {t_ref+7*(period-100p)/8} {edge} {edge} {period/2-edge} {period})
vearly_start src_early_start 0 pulse(0 {vdd} {t_ref+7*(period-100p)/8} {edge} {edge} {period/2-edge} {period})
vearly_near src_early_near 0 pulse(0 {vdd} {t_ref+7*(period-10p)/8} {edge} {edge} {period/2-edge} {period})

.subckt bench_clock src out vdd vss
Rsrc src in 200
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw out vss 3f
.ends bench_clock

Xck_ref_p100 src_ref_p100 ref_p100 vdd 0 bench_clock
Xck_fb_p100 src_fb_p100 fb_p100 vdd 0 bench_clock
Xck_ref_0 src_ref_0 ref_0 vdd 0 bench_clock
Xck_fb_0 src_fb_0 fb_0 vdd 0 bench_clock
Xck_ref_m100 src_ref_m100 ref_m100 vdd 0 bench_clock
Xck_fb_m100 src_fb_m100 fb_m100 vdd 0 bench_clock
Xck_ref_start src_ref_start ref_start vdd 0 bench_clock
Xck_fb_start src_fb_start fb_start vdd 0 bench_clock
Xck_ref_near src_ref_near ref_near vdd 0 bench_clock
Xck_fb_near src_fb_near fb_near vdd 0 bench_clock
Xck_early_p100 src_early_p100 early_p100 vdd 0 bench_clock
Xck_early_0 src_early_0 early_0 vdd 0 bench_clock
Xck_early_m100 src_early_m100 early_m100 vdd 0 bench_clock
Xck_early_start src_early_start early_start vdd 0 bench_clock
Xck_early_near src_early_near early_near vdd 0 bench_clock

* enables
* The offset cases start before the first edge. The start cases enable with the clocks running, at two
* phases of the cycle.
ven_early en_early 0 pulse(0 {vdd} 50p 50p 50p 1 2)
ven_start en_start 0 pulse(0 {vdd} {t_ref+3*period+0.3*period} 50p 50p 1 2)
ven_near en_near 0 pulse(0 {vdd} {t_ref+3*period+0.85*period} 50p 50p 1 2)

* devices under test
Xpfd_p100 ref_p100 fb_p100 early_p100 en_early up_p100 upb_p100 dn_p100 dnb_p100 vdd 0 pfd
Xpfd_0 ref_0 fb_0 early_0 en_early up_0 upb_0 dn_0 dnb_0 vdd 0 pfd
Xpfd_m100 ref_m100 fb_m100 early_m100 en_early up_m100 upb_m100 dn_m100 dnb_m100 vdd 0 pfd
Xpfd_start ref_start fb_start early_start en_start up_start upb_start dn_start dnb_start vdd 0 pfd
Xpfd_near ref_near fb_near early_near en_near up_near upb_near dn_near dnb_near vdd 0 pfd

* pump loads, 20 uA, vctrl held at 0.9 V
iref_p100 ip_p100 0 20u
vctrl_p100 vc_p100 0 0.9
Xcp_p100 up_p100 upb_p100 dn_p100 dnb_p100 ip_p100 vc_p100 vdd 0 charge_pump
iref_0 ip_0 0 20u
vctrl_0 vc_0 0 0.9
Xcp_0 up_0 upb_0 dn_0 dnb_0 ip_0 vc_0 vdd 0 charge_pump
iref_m100 ip_m100 0 20u
vctrl_m100 vc_m100 0 0.9
Xcp_m100 up_m100 upb_m100 dn_m100 dnb_m100 ip_m100 vc_m100 vdd 0 charge_pump
iref_start ip_start 0 20u
vctrl_start vc_start 0 0.9
Xcp_start up_start upb_start dn_start dnb_start ip_start vc_start vdd 0 charge_pump
iref_near ip_near 0 20u
vctrl_near vc_near 0 0.9
Xcp_near up_near upb_near dn_near dnb_near ip_near vc_near vdd 0 charge_pump

.control
tran 2p 42n
let period = 1562.5e-12
let vh = mean(v(vdd))/2
let t_ref = 200e-12
set vh = "$&vh"

* counts over eight cycles, after the pumps' dump buffers have slewed from the operating point
let t_from = t_ref + 18.5*period
let t_to = t_from + 8*period
set t_from = "$&t_from"
set t_to = "$&t_to"

* pump charge in the same window, as an equivalent net pulse at 20 uA
foreach case p100 0 m100
  meas tran q_$case integ i(vctrl_$case) from=$t_from to=$t_to
  let q = 1e12*q_$case/8/20e-6
  echo "pump_net_ps_$case = $&q"
end

* crossing of up and upb at zero offset
let cross = v(up_0) - v(upb_0)
meas tran t_cross when cross=0 rise=6
meas tran v_cross find v(up_0) at=t_cross
meas tran t_up_mid when v(up_0)=$vh rise=6
meas tran t_upb_mid when v(upb_0)=$vh fall=6
let skew = 1e12*(t_up_mid - t_upb_mid)
echo "up_cross_v = $&v_cross"
echo "up_upb_skew_ps = $&skew"

* starts at enable with the line short
* Pass: dn comes first and the first up follows within the same cycle.
foreach case start near
  meas tran t_en when v(en_$case)=$vh rise=1
  meas tran t_dn1 when v(dn_$case)=$vh rise=1 from=t_en
  meas tran t_up1 when v(up_$case)=$vh rise=1 from=t_en
  let ok = (t_dn1 lt t_up1) and ((t_up1 - t_dn1) lt period/2)
  let lead = 1e12*(t_up1 - t_dn1)
  echo "{$case}_dn_lead_ps = $&lead"
  echo "{$case}_ok = $&ok"
end

* pulse counts and widths
linearize v(up_p100) v(dn_p100) v(up_0) v(dn_0) v(up_m100) v(dn_m100)
let n = length(time)
let dt = time[1] - time[0]
let inside = (time ge $t_from) and (time lt $t_to)
let inside_next = inside[1,n-1]
foreach case p100 0 m100
  let up_hi = v(up_$case) gt $vh
  let dn_hi = v(dn_$case) gt $vh
  let up_rise = ((up_hi[1,n-1] - up_hi[0,n-2]) gt 0.5) * inside_next
  let dn_rise = ((dn_hi[1,n-1] - dn_hi[0,n-2]) gt 0.5) * inside_next
  let up_count = mean(up_rise)*(n-1)/8
  let dn_count = mean(dn_rise)*(n-1)/8
  let overlap = 1e12*mean(up_hi*dn_hi*inside)*n*dt/8
  let net = 1e12*mean((up_hi - dn_hi)*inside)*n*dt/8
  echo "up_per_cycle_$case = $&up_count"
  echo "dn_per_cycle_$case = $&dn_count"
  echo "overlap_ps_$case = $&overlap"
  echo "net_ps_$case = $&net"
end
.endc
.end

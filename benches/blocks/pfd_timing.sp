* pfd timing body for characterise(): one run at one fb offset, up and dn crossings cycle by cycle

vdd vdd 0 {vdd}
vcontrol vctrl 0 0.9

* tap-like clock: a 40 ps source edge behind 200 Ohm, a ref_buffer-sized inverter and a tap buffer
* with the core's load on its tap (sampler input and wire)
.subckt pfd_timing_clock source tap vdd vss
Rsource source in 200
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 tap mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 user tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 user tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cuser user vss 2f
Cw_tap tap vss 9f $ estimated wire load, tap copy c and the route to its users
.ends pfd_timing_clock

* ref at 640 MHz. fb leads it by 150 ps for two cycles, as a line that is short at enable, and then
* sits at the offset under test.
vref ref_source 0 pulse(0 {vdd} {t_ref} 40p 40p {period/2-40p} {period})
vfb fb_source 0 pwl(0 0
+ {t_ref+period-150p} 0 {t_ref+period-110p} {vdd} {t_ref+1.5*period-150p} {vdd} {t_ref+1.5*period-110p} 0
+ {t_ref+2*period-150p} 0 {t_ref+2*period-110p} {vdd} {t_ref+2.5*period-150p} {vdd} {t_ref+2.5*period-110p} 0
+ {t_ref+3*period+offset} 0 {t_ref+3*period+offset+40p} {vdd} {t_ref+3.5*period+offset} {vdd}
+ {t_ref+3.5*period+offset+40p} 0 {t_ref+4*period+offset} 0) r={t_ref+3*period+offset}
* fb_early, the tap one cell ahead of fb, taken as fb an eighth of a period earlier
vfb_early fb_early_source 0 pwl(0 0
+ {t_ref+period-150p-period/8} 0 {t_ref+period-110p-period/8} {vdd} {t_ref+1.5*period-150p-period/8} {vdd} {t_ref+1.5*period-110p-period/8} 0
+ {t_ref+2*period-150p-period/8} 0 {t_ref+2*period-110p-period/8} {vdd} {t_ref+2.5*period-150p-period/8} {vdd} {t_ref+2.5*period-110p-period/8} 0
+ {t_ref+3*period+offset-period/8} 0 {t_ref+3*period+offset+40p-period/8} {vdd} {t_ref+3.5*period+offset-period/8} {vdd}
+ {t_ref+3.5*period+offset+40p-period/8} 0 {t_ref+4*period+offset-period/8} 0) r={t_ref+3*period+offset-period/8}
Xref_clock ref_source ref vdd 0 pfd_timing_clock
Xfb_clock fb_source fb vdd 0 pfd_timing_clock
Xfb_early_clock fb_early_source fb_early vdd 0 pfd_timing_clock

* enable before the first edge, through 1 kOhm
venable enable_source 0 pulse(0 {vdd} 50p 50p 50p 1 2)
renable enable_source enable 1k

* pfd driving the pump, which line_bias feeds at vctrl, as in the core
Xpfd ref fb fb_early enable up upb dn dnb vdd 0 pfd
Xbias vctrl vbn vbp ipump vdd 0 line_bias
Xpump up upb dn dnb ipump vctrl vdd 0 charge_pump
Cw_up up 0 3f $ estimated wire load, as in the core
Cw_upb upb 0 3f $ estimated wire load, as in the core
Cw_dn dn 0 3f $ estimated wire load, as in the core
Cw_dnb dnb 0 3f $ estimated wire load, as in the core
Cw_vbn vbn 0 20f $ estimated wire load, as in the core
Cw_vbp vbp 0 20f $ estimated wire load, as in the core
Cw_ipump ipump 0 5f $ estimated wire load, as in the core

.save v(vdd) v(ref) v(fb) v(up) v(dn)
.csparam t_ref={t_ref} period={period} first_cycle={first_cycle} last_cycle={last_cycle} max_step={max_step}

.control
option noinit
let run_stop = t_ref + (last_cycle + 1)*period
tran 1p $&run_stop 0 $&max_step
let half = v(vdd)[0]/2

* crossings in each cycle: the input edges from half a period before the ref source edge, and the
* pulses from the earlier input edge, so a slow corner's late pulses are not taken for the cycle before
let cycle = first_cycle
set mark = "_c"
while cycle le last_cycle
  let from = t_ref + (cycle - 0.5)*period
  let ref_rise = -1
  let fb_rise = -1
  meas tran ref_rise when v(ref)=$&half rise=1 from=$&from
  meas tran fb_rise when v(fb)=$&half rise=1 from=$&from
  if (ref_rise gt from) and (fb_rise gt from)
    echo "ref_rise$mark$&cycle = $&ref_rise"
    echo "fb_rise$mark$&cycle = $&fb_rise"
    let from = fb_rise
    if ref_rise lt fb_rise
      let from = ref_rise
    end
    foreach signal up dn
      let rise = -1
      let fall = -1
      meas tran rise when v($signal)=$&half rise=1 from=$&from
      if rise gt from
        echo "{$signal}_rise$mark$&cycle = $&rise"
        meas tran fall when v($signal)=$&half fall=1 from=$&rise
        if fall gt rise
          echo "{$signal}_fall$mark$&cycle = $&fall"
        end
      end
    end
  end
  let cycle = cycle + 1
end
.endc
.end

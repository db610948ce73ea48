* Closed-loop bench body, shared by the short and long starts
.include ../circuits/maadll_core.spice

.param period=1.5625n
.param tedge=40p
.param vpre=0.9
.param t_enable=1
.param bit0=0 bit1=0 bit2=0

* supplies, one source per block
vsupply supply 0 {vdd}
rsupply supply 0 1meg
vdd_ref p_ref 0 {vdd}
vdd_line p_line 0 {vdd}
vdd_bias p_bias 0 {vdd}
vdd_pfd p_pfd 0 {vdd}
vdd_pump p_pump 0 {vdd}
vdd_init p_init 0 {vdd}
vdd_sampler p_sampler 0 {vdd}
vdd_mux p_mux 0 {vdd}
vdd_interp p_interp 0 {vdd}
vdd_divider p_divider 0 {vdd}
vdd_retimer p_retimer 0 {vdd}
vdd_driver p_driver 0 {vdd}

* reference from the chip PLL, 40 ps edges behind 100 ohm, with an optional gap that starts and ends
* while the clock is low
vclk clk_source 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2-tedge} {period})
vgate gate 0 pwl(0 1 {gap_start} 1 {gap_start+10p} 0 {gap_start+gap_length} 0 {gap_start+gap_length+10p} 1)
bclk clk_gated 0 v = v(clk_source) * v(gate)
rclk clk_gated clk_in 100
cclk clk_in 0 5f

* static levels through 1 kohm
vband0 band0_source 0 {vdd*bit0}
vband1 band1_source 0 {vdd*bit1}
vband2 band2_source 0 {vdd*bit2}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
renable enable_source enable 1k
* locked high throughout: the divider counts tap 6, as it does in lock
vlocked locked_source 0 {vdd}
rlocked locked_source locked 1k
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 1k
vlow_levels low_levels 0 0
rinit low_levels init 1k
rcal low_levels cal_hold 1k
rsela0 low_levels sela0 1k
rsela1 low_levels sela1 1k
rsela2 low_levels sela2 1k
rselb0 low_levels selb0 1k
rselb1 low_levels selb1 1k
rselb2 low_levels selb2 1k
rcopy low_levels copy_sel 1k
rcsel0 low_levels csel0 1k
rcsel1 low_levels csel1 1k
rcsel2 low_levels csel2 1k
rcsel3 low_levels csel3 1k
rpick low_levels load_pick 1k
rhalf low_levels half_rate 1k

* output and logic loads
cfine clk_fine 0 50f
ccoarse clk_coarse 0 50f
clogic clk_logic 0 10f
cpattern0 pattern0 0 2f
cpattern1 pattern1 0 2f
cpattern2 pattern2 0 2f
cpattern3 pattern3 0 2f
cpattern4 pattern4 0 2f
cpattern5 pattern5 0 2f
cpattern6 pattern6 0 2f
cpattern7 pattern7 0 2f
cearly early 0 2f
clate late 0 2f
cvlow vlow 0 2f
cvhigh vhigh 0 2f

xcore clk_in clk_fine clk_coarse clk_logic band0 band1 band2 enable init cal_hold locked sela0 sela1 sela2 selb0 selb1
+ selb2 copy_sel csel0 csel1 csel2 csel3 load_pick half_rate reset_n pattern0 pattern1 pattern2 pattern3
+ pattern4 pattern5 pattern6 pattern7 early late vlow vhigh p_ref p_line p_bias p_pfd p_pump p_init
+ p_sampler p_mux p_interp p_divider p_retimer p_driver 0 maadll_core

* settings read back by the control script
voffset offset 0 {start_offset}
roffset offset 0 1meg
vgap_end gap_end 0 {gap_start+gap_length}
rgap_end gap_end 0 1meg
vrun run_length 0 {t_run}
rrun run_length 0 1meg

.ic v(xcore.vctrl)={vpre}

.control
set wr_singlescale
set wr_vecnames

* Open-loop runs with the pump disabled measure the line at a preset vctrl. The eighth reference edge is
* traced tap by tap to tap 8, because the line leaves its operating point fast, takes some ten cycles to
* settle, and at ss can lose its first pulse, which would throw a count of tap 8 edges off by one.
* The band search picks the highest band that is still short at vcal, as the calibration does. Then a
* false-position search on 1/delay, which is nearly linear in vctrl, finds the start and lock points.
* Every vector that is carried from one run to the next is made here, before the first run, so that it
* lives in the const plot.
let vcal = 0.9
let runs = 0
let searching_band = 1
let lo = 0
let hi = 7
let period = 0
let delay = 0
let edge = 0
let half = 0.9
let band = 4
let b0 = 0
let b1 = 0
let b2 = 1
let target = 0
let vlong = 0
let vshort = 0
let glong = 0
let gshort = 0
let have_long = 0
let have_short = 0
let vnext = 0.9
let found = 0
let vstart = 0
let lock_vctrl = 0
let start_delay_ps = 0
let vctrl_end = 0
let t_run = 149e-9
let gap_end_time = 1
let tap8_after = 0
let logic_after = 0
let restarted = 0

while runs lt 16
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam vpre = $&vnext
  reset
  tran 5p 16n 0 10p
  let half = v(supply)[0] / 2
  set level = "$&half"
  meas tran tperiod trig v(clk_in) val=$level rise=1 targ v(clk_in) val=$level rise=2
  let period = tperiod
  let runs = runs + 1

  * trace the eighth edge through the taps
  meas tran t0 when v(xcore.tap0c)=$level rise=8
  let edge = t0
  let tcell = 1
  meas tran tcell when v(xcore.tap1c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap2c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap3c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap4c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap5c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap6c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap7c)=$level rise=1 td=$&edge
  let edge = tcell
  let tcell = 1
  meas tran tcell when v(xcore.tap8c)=$level rise=1 td=$&edge
  let edge = tcell
  let delay = edge - t0
  echo "search: band $&band vctrl $&vnext delay $&delay"

  if searching_band gt 0
    if delay le period
      let lo = band
    else
      let hi = band - 1
    end
    if lo lt hi
      let band = floor((lo + hi + 1) / 2)
    else
      let band = lo
      let searching_band = 0
      let target = period + v(offset)[0]
    end
    let b0 = band - 2 * floor(band / 2)
    let b1 = floor(band / 2) - 2 * floor(band / 4)
    let b2 = floor(band / 4)
    let vnext = vcal
  else
    if abs(delay - target) lt 3e-12
      let found = 1
      let vstart = vnext
      break
    end
    if delay gt target
      let vlong = vnext
      let glong = 1 / delay
      let have_long = 1
    else
      let vshort = vnext
      let gshort = 1 / delay
      let have_short = 1
    end
    if have_long * have_short gt 0
      let vnext = vlong + (1 / target - glong) * (vshort - vlong) / (gshort - glong)
    else
      if have_long gt 0
        let vnext = vnext + 0.1
      else
        let vnext = vnext - 0.1
      end
    end
    let vstart = vnext
  end
end
let start_delay_ps = delay * 1e12
if have_long * have_short gt 0
  let lock_vctrl = vlong + (1 / period - glong) * (vshort - vlong) / (gshort - glong)
end
echo "band = $&band"
echo "lock_vctrl = $&lock_vctrl"
echo "start_vctrl = $&vstart"
echo "start_delay_ps = $&start_delay_ps"
echo "search_found = $&found"
echo "search_runs = $&runs"

let t_run = v(run_length)[0]
let gap_end_time = v(gap_end)[0]

* closed loop: enable once the line has settled open-loop, then 85 cycles, at least 50 points a cycle
alterparam vpre = $&vstart
alterparam t_enable = 16n
reset
tran 10p $&t_run 0 30p
wrdata loop.dat v(xcore.tap0c) v(xcore.tap1c) v(xcore.tap2c) v(xcore.tap3c) v(xcore.tap4c) v(xcore.tap5c) v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(supply) v(enable) v(xcore.vctrl) i(vdd_ref) i(vdd_line) i(vdd_bias) i(vdd_pfd) i(vdd_pump) i(vdd_init) i(vdd_sampler) i(vdd_mux) i(vdd_interp) i(vdd_divider) i(vdd_retimer) i(vdd_driver)
let vctrl_end = v(xcore.vctrl)[length(v(xcore.vctrl)) - 1]
echo "vctrl_end = $&vctrl_end"

* after a gap in clk_in: do tap 8 and clk_logic run again
if gap_end_time lt t_run
  let half = v(supply)[0] / 2
  set level = "$&half"
  meas tran tap8_last when v(xcore.tap8c)=$level rise=last
  meas tran logic_last when v(clk_logic)=$level rise=last
  let tap8_after = (tap8_last - gap_end_time) * 1e9
  let logic_after = (logic_last - gap_end_time) * 1e9
  let restarted = (tap8_after gt 50) * (logic_after gt 50)
  echo "tap8_after_gap_ns = $&tap8_after"
  echo "clk_logic_after_gap_ns = $&logic_after"
  echo "restarted = $&restarted"
end
.endc

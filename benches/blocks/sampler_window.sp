* sampler window body for characterise(): late and early edges by bisection at 640 MHz

vdd vdd 0 {vdd}
vctl vctrl 0 0.9

* tap-like clock: a 40 ps source edge behind 200 Ohm, a ref_buffer-sized inverter and a tap buffer
.subckt sampler_window_clock source tap vdd vss
Rsource source in 200
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 tap mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_tap tap vss 7f $ estimated wire load, tap copy c and its route as on taps 1 to 7 in the core
.ends sampler_window_clock

* taps of a locked line at 640 MHz, folded into one period, with tap 8 moved by the control section
vtap0 source0 0 pulse(0 {vdd} {base} 40p 40p {period/2-40p} {period})
vtap1 source1 0 pulse(0 {vdd} {base+period/8} 40p 40p {period/2-40p} {period})
vtap2 source2 0 pulse(0 {vdd} {base+2*period/8} 40p 40p {period/2-40p} {period})
vtap3 source3 0 pulse(0 {vdd} {base+3*period/8} 40p 40p {period/2-40p} {period})
vtap4 source4 0 pulse(0 {vdd} {base+4*period/8} 40p 40p {period/2-40p} {period})
vtap5 source5 0 pulse(0 {vdd} {base+5*period/8} 40p 40p {period/2-40p} {period})
vtap6 source6 0 pulse(0 {vdd} {base+6*period/8} 40p 40p {period/2-40p} {period})
vtap7 source7 0 pulse(0 {vdd} {base+7*period/8} 40p 40p {period/2-40p} {period})
vtap8 source8 0 pulse(0 {vdd} {base} 40p 40p {period/2-40p} {period})
Xclock0 source0 tap0 vdd 0 sampler_window_clock
Xclock1 source1 tap1 vdd 0 sampler_window_clock
Xclock2 source2 tap2 vdd 0 sampler_window_clock
Xclock3 source3 tap3 vdd 0 sampler_window_clock
Xclock4 source4 tap4 vdd 0 sampler_window_clock
Xclock5 source5 tap5 vdd 0 sampler_window_clock
Xclock6 source6 tap6 vdd 0 sampler_window_clock
Xclock7 source7 tap7 vdd 0 sampler_window_clock
Xclock8 source8 tap8 vdd 0 sampler_window_clock

* strobe from the divider, one period wide, through 1 kOhm
* It comes after the first tap 0 cycle. At ss a strobe within that cycle opened the master only 40 ps
* before it closed, and the first sampling edge kept the state of the operating point.
vstrobe strobe_source 0 pulse(0 {vdd} {base+0.8*period} 50p 50p {period-50p} {16*period})
rstrobe strobe_source strobe 1k

Xsampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 strobe vctrl
+ pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd 0 phase_sampler

* logic inputs and their wires
Cpattern0 pattern0 0 5f
Cpattern1 pattern1 0 5f
Cpattern2 pattern2 0 5f
Cpattern3 pattern3 0 5f
Cpattern4 pattern4 0 5f
Cpattern5 pattern5 0 5f
Cpattern6 pattern6 0 5f
Cpattern7 pattern7 0 5f
Cearly early 0 5f
Clate late 0 5f
Cvlow vlow 0 5f
Cvhigh vhigh 0 5f

.save v(vdd) v(late) v(early) v(pattern7)
.csparam base={base} period={period} resolution={resolution} max_step={max_step}
.csparam late_low={late_low} late_high={late_high} early_low={early_low} early_high={early_high}

.control
option noinit

* search state, in the constants plot
setplot const
let supply = @vdd[dc]
let half = supply/2
let width = period/2 - 40e-12
let read_at = base + 2.9*period
let run_stop = base + 3*period
let side = 0
let offset = 0
let delay = 0
let low = 0
let high = 0
let reading = 0
let low_read = -1
let high_read = -1
let late_read = 0
let early_read = 0
let pattern_read = 0
let unresolved = 0
let runs = 0
let searching = 0

* Side 0 searches late, which is set above its window, and side 1 early, which is set below it. Each
* run reads late, early and tap 8's pattern bit after the first sampling edge that follows the strobe.
* A reading further than 20% of the supply from both rails counts as unresolved. The bracket is halved
* down to the resolution, and an end that no run has read is read at the end.
while side lt 2
  if side = 0
    let low = late_low
    let high = late_high
  else
    let low = early_low
    let high = early_high
  end
  let low_read = -1
  let high_read = -1
  let searching = 1
  while searching = 1
    let offset = (low + high)/2
    if high - low le 1.001*resolution
      let offset = high
      if low_read lt 0
        let offset = low
      end
    end
    let delay = base + offset
    if offset lt 0
      let delay = base + period + offset
    end
    alter @vtap8[pulse] = [ 0 $&supply $&delay 40p 40p $&width $&period ]
    tran 2p $&run_stop 0 $&max_step
    let runs = runs + 1
    let late_read = -1
    let early_read = -1
    let pattern_read = -1
    meas tran late_read find v(late) at=$&read_at
    meas tran early_read find v(early) at=$&read_at
    meas tran pattern_read find v(pattern7) at=$&read_at
    foreach value late_read early_read pattern_read
      if (abs($value) gt 0.2*supply) and (abs($value - supply) gt 0.2*supply)
        let unresolved = unresolved + 1
      end
    end
    let reading = late_read gt half
    if side = 1
      let reading = early_read gt half
    end

    * late reads 0 at the low end and early reads 1
    if offset = low
      let low_read = reading
    else
      if offset = high
        let high_read = reading
      else
        if reading = 1 - side
          let high = offset
          let high_read = reading
        else
          let low = offset
          let low_read = reading
        end
      end
    end
    if (high - low le 1.001*resolution) and (low_read ge 0) and (high_read ge 0)
      let searching = 0
    end
  end
  if side = 0
    echo "late_at_low = $&low_read"
    echo "late_at_high = $&high_read"
    echo "late_low = $&low"
    echo "late_high = $&high"
  else
    echo "early_at_low = $&low_read"
    echo "early_at_high = $&high_read"
    echo "early_low = $&low"
    echo "early_high = $&high"
  end
  let side = side + 1
end
echo "unresolved = $&unresolved"
echo "sampler_runs = $&runs"
.endc
.end

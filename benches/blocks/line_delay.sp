* line delay and pulse loss body for characterise(): ref_buffer, line_bias and dll_line in one band (line_band)
* over the vctrl grid; characterise() runs the eight bands side by side, one deck each

* supply, control and band select
vdd vdd 0 {vdd}
vctl vctrl 0 0.9
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k

* clock from the PLL, 40 ps edges behind 200 Ohm, its period set for each run
vclk clk_src 0 pulse(0 {vdd} 200p 40p 40p 1n 2n)
rclk clk_src clk_in 200

* blocks
Xref clk_in vbn vbp ref_p ref_n vdd 0 ref_buffer
Xbias vctrl vbn vbp ipump vdd 0 line_bias
Xline ref_p ref_n vbn vbp band0 band1 band2
+ tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c tap4a tap4b tap4c
+ tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd 0 dll_line

* pump input, a PMOS diode like the charge pump's
XMq ipump ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap loads: two off tap_mux pass gates on copies a and b, one small inverter a user on copy c
.subckt line_delay_load tapa tapb tapc vdd vss
XMan tapa vss mux_a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMan8 tapa vss mux_a8 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMap tapa vdd mux_a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMap8 tapa vdd mux_a8 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMbn tapb vss mux_b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMbn8 tapb vss mux_b8 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMbp tapb vdd mux_b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMbp8 tapb vdd mux_b8 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMcn user tapc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcp user tapc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cmux_a mux_a vss 5f
Cmux_a8 mux_a8 vss 5f
Cmux_b mux_b vss 5f
Cmux_b8 mux_b8 vss 5f
Cuser user vss 2f
.ends line_delay_load

.subckt line_delay_user tapc vdd vss
XMn user tapc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp user tapc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cuser user vss 2f
.ends line_delay_user

Xload0 tap0a tap0b tap0c vdd 0 line_delay_load
Xload1 tap1a tap1b tap1c vdd 0 line_delay_load
Xload2 tap2a tap2b tap2c vdd 0 line_delay_load
Xload3 tap3a tap3b tap3c vdd 0 line_delay_load
Xload4 tap4a tap4b tap4c vdd 0 line_delay_load
Xload5 tap5a tap5b tap5c vdd 0 line_delay_load
Xload6 tap6a tap6b tap6c vdd 0 line_delay_load
Xload7 tap7a tap7b tap7c vdd 0 line_delay_load
Xload8 tap8a tap8b tap8c vdd 0 line_delay_load

.subckt line_delay_select tapc vdd vss
XMn sel tapc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMp sel tapc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Csel sel vss 2f
.ends line_delay_select

* more users: the PFD on taps 0 and 8, and the divider's clock select on tap 6 and clk_in
Xpfd_ref tap0c vdd 0 line_delay_user
Xdivider tap6c vdd 0 line_delay_select
Xdivider_clk clk_in vdd 0 line_delay_select
Xpfd_fb tap8c vdd 0 line_delay_user

* estimated wire loads of the core
Cw_ref_p ref_p 0 2f $ estimated wire load
Cw_ref_n ref_n 0 2f $ estimated wire load
Cw_vbn vbn 0 20f $ estimated wire load
Cw_vbp vbp 0 20f $ estimated wire load
Cw_ipump ipump 0 5f $ estimated wire load
Cw_tap0a tap0a 0 3f $ estimated wire load
Cw_tap0b tap0b 0 3f $ estimated wire load
Cw_tap1a tap1a 0 3f $ estimated wire load
Cw_tap1b tap1b 0 3f $ estimated wire load
Cw_tap2a tap2a 0 3f $ estimated wire load
Cw_tap2b tap2b 0 3f $ estimated wire load
Cw_tap3a tap3a 0 3f $ estimated wire load
Cw_tap3b tap3b 0 3f $ estimated wire load
Cw_tap4a tap4a 0 3f $ estimated wire load
Cw_tap4b tap4b 0 3f $ estimated wire load
Cw_tap5a tap5a 0 3f $ estimated wire load
Cw_tap5b tap5b 0 3f $ estimated wire load
Cw_tap6a tap6a 0 3f $ estimated wire load
Cw_tap6b tap6b 0 3f $ estimated wire load
Cw_tap7a tap7a 0 3f $ estimated wire load
Cw_tap7b tap7b 0 3f $ estimated wire load
Cw_tap8a tap8a 0 3f $ estimated wire load
Cw_tap8b tap8b 0 3f $ estimated wire load
Cw_tap0c tap0c 0 6f $ estimated wire load
Cw_tap1c tap1c 0 4f $ estimated wire load
Cw_tap2c tap2c 0 4f $ estimated wire load
Cw_tap3c tap3c 0 4f $ estimated wire load
Cw_tap4c tap4c 0 4f $ estimated wire load
Cw_tap5c tap5c 0 4f $ estimated wire load
Cw_tap6c tap6c 0 6f $ estimated wire load
Cw_tap7c tap7c 0 4f $ estimated wire load
Cw_tap8c tap8c 0 6f $ estimated wire load

.save v(vdd) v(tap0c) v(tap1c) v(tap2c) v(tap3c) v(tap4c) v(tap5c) v(tap6c) v(tap7c) v(tap8c)

.csparam vctrl_0={vctrl_0} vctrl_1={vctrl_1} vctrl_2={vctrl_2} vctrl_3={vctrl_3} vctrl_4={vctrl_4}
.csparam vctrl_5={vctrl_5} vctrl_6={vctrl_6} vctrl_7={vctrl_7} vctrl_8={vctrl_8} vctrl_9={vctrl_9}
.csparam vctrl_10={vctrl_10} vctrl_11={vctrl_11}
.csparam top_guess={top_guess} tries_allowed={tries_allowed}
.csparam loss_period={loss_period} loss_from={loss_from} loss_cycles={loss_cycles} loss_count={loss_count}
.csparam loss_steps={loss_steps} line_band={line_band}

.control
option noinit

* persistent vectors, made in the constants plot before the first run
setplot const
let points = 12
let grid = vector(points)
let grid[0] = vctrl_0
let grid[1] = vctrl_1
let grid[2] = vctrl_2
let grid[3] = vctrl_3
let grid[4] = vctrl_4
let grid[5] = vctrl_5
let grid[6] = vctrl_6
let grid[7] = vctrl_7
let grid[8] = vctrl_8
let grid[9] = vctrl_9
let grid[10] = vctrl_10
let grid[11] = vctrl_11
let found = vector(8*points)*0 - 1
let supply = @vdd[dc]
let band = 0
let point = 0
let guess = 0
let recent = 0
let earlier = 0
let tries = 0
let runs = 0
let settled = 0
let period = 0
let run_stop = 0
let run_step = 0
let width = 0
let traced = 0
let first = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let reach = vector(8*points)*0 - 1
let dying = 0
let phase = 0
let taps_alive = 0
let counted = 0
let rises = 0
let clock_rises = 0
let t_from = 0
let lost_at = -1
let halving = 0
let band_runs = 0
let v_run = 0
let v_lo = 0
let v_hi = 0
let length = 0
let share = 0
let d_lo = 0
let d_hi = 0

* Each run traces the second rising edge of a clock whose period is twice the expected delay. The
* first edge after the operating point is up to 12% off the delay of a line clocked at its own delay,
* because the switch nodes of the off band capacitors and the bias nodes start at rest. The second
* edge is within 0.6% of it, and a longer wait buys little.
let band = line_band
let bit0 = band - 2*floor(band/2)
let bit1 = floor(band/2) - 2*floor(band/4)
let bit2 = floor(band/4)
alter vband0 dc = bit0*supply
alter vband1 dc = bit1*supply
alter vband2 dc = bit2*supply
let point = points - 1
while point ge 0
  alter vctl dc = grid[point]

  * expected delay, extrapolated from the two points above
  let recent = -1
  let earlier = -1
  if point lt points - 1
    let recent = found[band*points + point + 1]
    if point lt points - 2
      let earlier = found[band*points + point + 2]
    end
  end
  let guess = top_guess
  if recent gt 0
    let guess = recent
    if earlier gt 0
      let guess = recent*recent/earlier
    end
  end

  let tries = 0
  let settled = 0
  while settled = 0
    if tries ge tries_allowed
      break
    end
    let period = 2*guess
    let width = guess - 40e-12
    let run_stop = 400e-12 + period + 1.5*guess
    let run_step = guess/40
    alter @vclk[pulse] = [ 0 $&supply 200p 40p 40p $&width $&period ]
    tran 5p $&run_stop 0 $&run_step
    let runs = runs + 1
    let tries = tries + 1
    let half = v(vdd)[0]/2

    * trace both rising edges of tap 0 cell by cell to tap 8
    let first = -1
    let traced = -1
    foreach edge 1 2
      let t_start = -1
      meas tran t_start when v(tap0c)=$&half rise=$edge
      let t_at = t_start
      foreach tap 1 2 3 4 5 6 7 8
        if t_at gt 0
          let t_next = -1
          meas tran t_next when v(tap{$tap}c)=$&half rise=1 td=$&t_at
          if t_next le t_at
            let t_next = -1
          end
          let t_at = t_next
        end
      end
      if t_at gt 0
        if $edge = 1
          let first = t_at - t_start
        else
          let traced = t_at - t_start
        end
      end
    end

    * keep a delay whose clock was within 1.5 to 2.7 times it, else run again on a better guess
    if traced gt 0
      if (traced gt 0.74*guess) and (traced lt 1.33*guess)
        let found[band*points + point] = traced
        let settled = 1
      else
        let guess = traced
      end
    else
      if first gt 0
        let guess = first
      else
        let guess = 3*guess
      end
    end
  end
  let point = point - 1
end

* Pulse loss: a 50% clock at loss_period, from the top of the grid down through the points where the line
* is longer than loss_from periods. A tap passes when it rises on all but one of tap 0's rises over the
* last loss_count periods, and the reach is the last tap before the first one that fails. A run whose tap 0
* misses more than one of those periods reaches no tap. Low in the window ref_buffer can starve at 640 MHz
* and leave tap 0 silent, which would otherwise pass every tap. The walk stops
* at the first point whose pulses miss tap 6 (printed as lost_bB), and loss_steps halvings of vctrl toward
* the point above it follow, each line length taken from 1/D interpolated linearly in vctrl as the loop
* model does. Then the floor runs: line_bias's floor current brings the pulses back at the bottom although
* the line is long there, so they go up from 0 V through the grid points below the loss and stop after the
* first run that misses tap 6. The points above it, down from the loss, are taken to miss it too.
set split = "_s"
set mark = "_p"
set zero = "_zero"
let period = loss_period
let width = period/2 - 40e-12
let run_stop = 200e-12 + loss_cycles*period
let run_step = period/100
let t_from = run_stop - loss_count*period
alter @vclk[pulse] = [ 0 $&supply 200p 40p 40p $&width $&period ]
let dying = 0
let lost_at = -1
let halving = 0
let point = points - 1
let band_runs = 0
while band_runs lt 2*points + loss_steps + 1
  if dying = 1
    if (lost_at ge points - 1) or (halving ge loss_steps)
      let dying = 2
      let point = -1
    end
  end
  if dying = 0
    while point ge 0
      if found[band*points + point] gt loss_from*period
        break
      end
      let point = point - 1
    end
    if point lt 0
      break
    end
    let v_run = grid[point]
    let length = found[band*points + point]/period
  end
  if dying = 1
    let halving = halving + 1
    let v_run = (v_lo + v_hi)/2
    let share = (v_run - grid[lost_at])/(grid[lost_at + 1] - grid[lost_at])
    let d_lo = found[band*points + lost_at]
    let d_hi = found[band*points + lost_at + 1]
    let length = 1/(1/d_lo + share*(1/d_hi - 1/d_lo))/period
  end
  if dying = 2
    if point lt 0
      let v_run = 0
    else
      let v_run = grid[point]
    end
  end

  alter vctl dc = v_run
  tran 5p $&run_stop 0 $&run_step
  let runs = runs + 1
  let band_runs = band_runs + 1
  let half = v(vdd)[0]/2
  let taps_alive = 0
  let clock_rises = 0
  foreach tap 0 1 2 3 4 5 6 7 8
    let rises = 0
    let counted = 1
    while counted le loss_count + 2
      let t_rise = -1
      meas tran t_rise when v(tap{$tap}c)=$&half rise=$&counted td=$&t_from
      if t_rise gt t_from
        let rises = counted
      end
      let counted = counted + 1
    end
    if $tap = 0
      let clock_rises = rises
      if rises lt loss_count - 1
        let taps_alive = -1
      end
    else
      if (taps_alive = $tap - 1) and (rises ge clock_rises - 1)
        let taps_alive = $tap
      end
    end
  end

  if taps_alive lt 0
    let taps_alive = 0
  end
  let phase = dying
  if phase = 0
    let reach[band*points + point] = taps_alive
    if taps_alive lt 6
      let dying = 1
      let lost_at = point
      echo "lost_b$&band = $&point"
      let v_lo = grid[point]
      if point lt points - 1
        let v_hi = grid[point + 1]
      end
    end
    let point = point - 1
  end
  if phase = 1
    echo "loss_b$&band$split$&halving = $&length"
    echo "reach_b$&band$split$&halving = $&taps_alive"
    if taps_alive ge 6
      let v_hi = v_run
    else
      let v_lo = v_run
    end
  end
  if phase = 2
    if point ge 0
      echo "floor_b$&band$mark$&point = $&taps_alive"
    else
      echo "floor_b$&band$zero = $&taps_alive"
    end
    if taps_alive lt 6
      break
    end
    let point = point + 1
    if point ge lost_at
      break
    end
  end
end

* results, band by band, point k at vctrl_k
let index = 0
while index lt 8*points
  let band = floor(index/points)
  let point = index - band*points
  let value = found[index]
  if value gt 0
    echo "delay_b$&band$mark$&point = $&value"
  end
  let value = reach[index]
  if value ge 0
    echo "reach_b$&band$mark$&point = $&value"
  end
  let index = index + 1
end
echo "line_runs = $&runs"
.endc
.end

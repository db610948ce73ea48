* bias step bench, vctrl step into line_bias with the line running at 640 MHz in band 0

.options method=trap
.param per=1.5625n vstart=0.90 vend=0.92 tstep=22n stepped=1

* supplies, one per block
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vddq vddq 0 {vdd}
vhead head_supply 0 {vdd}
vfoot foot_supply 0 0
vmid mid 0 {vdd/2}

* clock from the PLL, 40 ps edges behind 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {per/2-40p} {per})
rclk clk_src clk_in 200

* band 0 through 1 kOhm
vband band_src 0 0
rband0 band_src band0 1k
rband1 band_src band1 1k
rband2 band_src band2 1k

* vctrl step, 20 ps edge behind 100 Ohm
* The step is kept at 20 mV, close to small signal. Larger steps settle faster (50 mV reads about
* 6% short at tt).
vstep vc_src 0 pwl(0 {vstart} {tstep-10p} {vstart} {tstep+10p} {vstart+stepped*(vend-vstart)})
rstep vc_src vctrl 100

* blocks
Xref clk_in vbn vbp ref_p ref_n vddr 0 ref_buffer
Xbias vctrl vbn vbp ipump vddb 0 line_bias
Xline ref_p ref_n vbn vbp band0 band1 band2
+ tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c tap4a tap4b tap4c
+ tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd 0 dll_line

* pump with up and dn off, both currents steered into its dump
Xpump 0 vddq 0 vddq ipump vctrl vddq 0 charge_pump

* interpolators
* Their slope stages are starved from vbn and vbp like line cells, so they load the bias as the core does.
* They take the b copies of neighbouring taps in place of the muxes' restoring stages.
Xinterp tap0b tap1b vbn vbp band0 band1 band2 fine vdd 0 interpolator
Xinterp8 tap4b tap5b vbn vbp band0 band1 band2 fine8 vdd 0 interpolator
Cfine fine 0 5f
Cfine8 fine8 0 5f

* cell current probe
* The probe is a one-eighth copy of a cell's head and foot (as the line's own small stage), with its drains
* held at mid-supply. Its currents are scaled by 8 below. The narrow devices carry about 30% more per width than the cell's at tt, so the current
* figures serve for the time constant and the step, not as the cell's absolute current.
XMhead mid vbp head_supply head_supply sky130_fd_pr__pfet_01v8 w=0.9 l=0.25 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMfoot mid vbn foot_supply foot_supply sky130_fd_pr__nfet_01v8 w=0.45 l=0.25 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* estimated wire loads, as in the core
Cw_vbn vbn 0 20f
Cw_vbp vbp 0 20f
Cw_vctrl vctrl 0 10f
Cw_ipump ipump 0 5f

* tap loads, two off tap_mux pass gates on each mux copy and a small inverter on the third copy
.subckt bias_step_load tapa tapb tapc vdd vss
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
.ends bias_step_load
Xload0 tap0a tap0b tap0c vdd 0 bias_step_load
Xload1 tap1a tap1b tap1c vdd 0 bias_step_load
Xload2 tap2a tap2b tap2c vdd 0 bias_step_load
Xload3 tap3a tap3b tap3c vdd 0 bias_step_load
Xload4 tap4a tap4b tap4c vdd 0 bias_step_load
Xload5 tap5a tap5b tap5c vdd 0 bias_step_load
Xload6 tap6a tap6b tap6c vdd 0 bias_step_load
Xload7 tap7a tap7b tap7c vdd 0 bias_step_load
Xload8 tap8a tap8b tap8c vdd 0 bias_step_load

.save v(tap0a) v(tap1a) v(tap2a) v(tap3a) v(tap4a) v(tap5a) v(tap6a) v(tap7a) v(tap8a)
.save v(vctrl) v(vbn) v(vbp) i(vhead) i(vfoot)

.control
option noinit

* Vectors that must outlive a run are made here, in the constants plot.
let vsup = @vdd[dc]
let half = vsup/2
let period = 1.5625e-9
let tstep = 0.2e-9 + 14.3*period
let tend = tstep + 24*period
let cycles = floor((tend - 2.5*period - 0.2e-9)/period)
let edge_start = vector(cycles)
let edge_stop = vector(cycles)
let delay = vector(cycles)
let delay_held = vector(cycles)
let cycle_start = vector(cycles)
let cycle_stop = vector(cycles)
let current = vector(cycles)
let current_held = vector(cycles)
let window_start = vector(cycles)
let window_stop = vector(cycles)
let response = vector(cycles)
let deviation = vector(cycles)
let share = vector(cycles)
let failed = 0
let k = 1
let edge0 = 0
let from = 0
let t1 = 0
let t2 = 0
let initial = 0
let final = 0
let tau = 0
let tail = 0
let tau_delay = 0
let tau_current = 0
let delay_initial = 0
let delay_final = 0
let current_initial = 0
let current_final = 0
let ts = tstep*1e9
let spacing = period*1e9
let vstep = 0

* two runs, vctrl held and vctrl stepped
* The line is still settling from its operating point when the step comes, so the held run is
* subtracted cycle by cycle and only the step's own response is left.
foreach vstep 0 1
  alterparam per = $&period
  alterparam tstep = $&tstep
  alterparam stepped = $vstep
  reset
  tran 5p $&tend 0 20p

  * rising edges traced tap by tap, one a cycle
  let k = 1
  while k <= cycles
    let tp = -1
    meas tran tp when v(tap0a)=$&half rise=$&k
    let edge0 = tp
    foreach node tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a
      if tp > 0
        let from = tp
        let tp = -1
        meas tran tp when v($node)=$&half rise=1 td=$&from
      end
    end
    if tp > 0
      let edge_start[k-1] = edge0*1e9
      let edge_stop[k-1] = tp*1e9
      let delay[k-1] = (tp - edge0)*1e12
    else
      echo "bias_step error: edge $&k of tap 0 does not reach tap 8 with step $vstep"
      let failed = 1
    end
    let k = k + 1
  end

  * cell current, mean of the head and foot copies over each clock cycle
  let k = 0
  while k < cycles
    let t1 = 0.2e-9 + k*period
    let t2 = t1 + period
    let ihead = 1
    let ifoot = -1
    meas tran ihead avg i(vhead) from=$&t1 to=$&t2
    meas tran ifoot avg i(vfoot) from=$&t1 to=$&t2
    if ihead < 0 & ifoot > 0
      let current[k] = (ifoot - ihead)*4e6
    else
      echo "bias_step error: no cell current in cycle $&k with step $vstep"
      let failed = 1
    end
    let cycle_start[k] = t1*1e9
    let cycle_stop[k] = t2*1e9
    let k = k + 1
  end
  if $vstep = 0
    let delay_held = delay
    let current_held = current
  end
end

* equivalent first-order time constant
* Each sample is a mean over a window (the edge's path from tap 0 to tap 8, or one clock cycle), and
* the windows follow one another a period apart. The sum over samples of the period times (normalised
* response minus the share of its window that lies after the step) is then the area between the
* response and an ideal step. That is tau for one pole and the sum of the time constants for several,
* and the line's own transit time drops out of it.
foreach data 0 1
  if $data = 0
    let window_start = edge_start
    let window_stop = edge_stop
    let response = delay - delay_held
    let initial = (delay_held[cycles-1] + delay_held[cycles-2] + delay_held[cycles-3])/3
  else
    let window_start = cycle_start
    let window_stop = cycle_stop
    let response = current - current_held
    let initial = (current_held[cycles-1] + current_held[cycles-2] + current_held[cycles-3])/3
  end
  let final = (response[cycles-1] + response[cycles-2] + response[cycles-3])/3
  if abs(final) < 1e-3*abs(initial)
    echo "bias_step error: the step does not move the response"
    let failed = 1
    let final = 1e-3*initial
  end
  let deviation = response/final
  let share = (window_stop - ts)/(window_stop - window_start)
  let share = (share + abs(share))/2
  let share = (share + 1 - abs(share - 1))/2
  let tau = 0
  let k = 0
  while k < cycles
    let tau = tau + spacing*(share[k] - deviation[k])
    let k = k + 1
  end
  let tail = abs(1 - deviation[cycles-4])
  if tail > 0.03
    echo "bias_step error: the response has not settled, $&tail of the step is left 3 cycles before the end"
    let failed = 1
  end
  if tau <= 0
    echo "bias_step error: the time constant comes out at $&tau ns"
    let failed = 1
  end
  if $data = 0
    let tau_delay = tau
    let delay_initial = initial
    let delay_final = initial + final
    if final > -10
      echo "bias_step error: the delay does not shorten by 10 ps or more"
      let failed = 1
    end
  else
    let tau_current = tau
    let current_initial = initial
    let current_final = initial + final
    if final < 0
      echo "bias_step error: the cell current does not rise"
      let failed = 1
    end
  end
end

* A failed run quits with status 1 and prints no figures, so nothing downstream reads a stale value.
if failed > 0
  echo "bias_step error: no figures"
  quit 1
end
let delay_step = delay_final - delay_initial
echo "tau_ns = $&tau_delay"
echo "tau_current_ns = $&tau_current"
echo "delay_initial_ps = $&delay_initial"
echo "delay_final_ps = $&delay_final"
echo "delay_step_ps = $&delay_step"
echo "current_initial_ua = $&current_initial"
echo "current_final_ua = $&current_final"
.endc

.end

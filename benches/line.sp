* line bench, ref_buffer with line_bias and dll_line over bands and vctrl

.param vc=0.9 per=3.125n b0=0 b1=0 b2=0

* supplies, one per block
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vddq vddq 0 {vdd}

* clock from the PLL, 40 ps edges behind 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {per/2-40p} {per})
rclk clk_src clk_in 200

* controls
vctl vctrl 0 {vc}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}

* blocks
Xref clk_in ref_p ref_n vddr 0 ref_buffer
Xbias vctrl vbn vbp ipump vddb 0 line_bias
Xline ref_p ref_n vbn vbp band0 band1 band2
+ tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c tap4a tap4b tap4c
+ tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd 0 dll_line

* pump input, a PMOS diode like the charge pump's, 0.6 to 0.8 V below vdd
XMq ipump ipump vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap loads, an off pass gate for each mux copy and a small inverter for the third copy
.subckt line_bench_load tapa tapb tapc vdd vss
XMan tapa vss mux_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMap tapa vdd mux_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn tapb vss mux_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp tapb vdd mux_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcn user tapc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcp user tapc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cmux_a mux_a vss 5f
Cmux_b mux_b vss 5f
Cuser user vss 2f
.ends line_bench_load
Xload0 tap0a tap0b tap0c vdd 0 line_bench_load
Xload1 tap1a tap1b tap1c vdd 0 line_bench_load
Xload2 tap2a tap2b tap2c vdd 0 line_bench_load
Xload3 tap3a tap3b tap3c vdd 0 line_bench_load
Xload4 tap4a tap4b tap4c vdd 0 line_bench_load
Xload5 tap5a tap5b tap5c vdd 0 line_bench_load
Xload6 tap6a tap6b tap6c vdd 0 line_bench_load
Xload7 tap7a tap7b tap7c vdd 0 line_bench_load
Xload8 tap8a tap8b tap8c vdd 0 line_bench_load

.save v(tap0a) v(tap1a) v(tap2a) v(tap3a) v(tap4a) v(tap5a) v(tap6a) v(tap7a) v(tap8a)
.save v(ref_p) v(ref_n) i(vdd) i(vddr) i(vddb) i(vddq)

.control
option noinit
let vsup = @vdd[dc]
let half = vsup/2
let l20 = 0.2*vsup
let l80 = 0.8*vsup
let cf = 0.45e-12

* bias current into the pump
dc vctl 0.5 1.3 0.2
let ib = -i(vddq)*1e6
let ib05 = ib[0]
let ib07 = ib[1]
let ib09 = ib[2]
let ib11 = ib[3]
let ib13 = ib[4]
echo "ib_0v5_ua = $&ib05"
echo "ib_0v7_ua = $&ib07"
echo "ib_0v9_ua = $&ib09"
echo "ib_1v1_ua = $&ib11"
echo "ib_1v3_ua = $&ib13"

* Every vector that outlives one run is made here in the constants plot. A vector made
* while a transient plot is current is lost at the next run.
setplot const
let vgrid = vector(5)*0.2 + 0.5
let drise = vector(40)*0 - 1
let dfall = vector(40)*0 - 1
let lock640 = vector(8)*0 - 1
let lock320 = vector(8)*0 - 1
let idx = 0
let vv = 0
let pp = 0
let ts = 0
let b = 0
let j = 0
let lo = 0
let hi = 0
let da = 0
let db = 0
let l6 = 0
let l3 = 0
let tper = 0
let lk = vector(8)
let best = 0
let bestv = 0
let vfit = 0
let x0 = 0
let x1 = 0
let x2 = 0
let vrun = 0
let dl = vector(3)
let ibl = vector(3)
let n = 0
let pline = 0
let pref = 0
let pbias = 0
let ptot = 0
let trise = 0
let skew = 0
let stepdev = 0

* delay grid, eight bands by five vctrl
foreach x2s 0 1
foreach x1s 0 1
foreach x0s 0 1
  foreach v 0.5 0.7 0.9 1.1 1.3
    let vv = $v
    let pp = 3.125e-9
    let ts = 0.2e-9 + 1.5*pp + 8e-9
    set edge = 2
    if vv < 0.8
      let pp = 6.25e-9
      let ts = 0.2e-9 + 1.5*pp + 14e-9
    end

    * At 0.5 V a cell can take several ns and its edges more, so this run uses the first
    * edge of a slow clock. Only the rising edge is read at 0.5 V, so the clock stays high for
    * the whole run, and the run ends 60 ns after the edge, twice the slowest line seen (29.7 ns
    * in the top band at ff).
    if vv < 0.6
      let pp = 120e-9
      let ts = 0.2e-9 + 60e-9
      set edge = 1
    end
    alterparam b0 = $x0s
    alterparam b1 = $x1s
    alterparam b2 = $x2s
    alterparam vc = $v
    alterparam per = $&pp
    reset
    tran 10p $&ts

    * rising edge, cell by cell from a tap 0 edge
    let r0 = -1
    let r8 = -1
    meas tran r0 when v(tap0a)=half rise=$edge
    let tp = r0
    meas tran r1 when v(tap1a)=half rise=1 td=$&tp
    let tp = r1
    meas tran r2 when v(tap2a)=half rise=1 td=$&tp
    let tp = r2
    meas tran r3 when v(tap3a)=half rise=1 td=$&tp
    let tp = r3
    meas tran r4 when v(tap4a)=half rise=1 td=$&tp
    let tp = r4
    meas tran r5 when v(tap5a)=half rise=1 td=$&tp
    let tp = r5
    meas tran r6 when v(tap6a)=half rise=1 td=$&tp
    let tp = r6
    meas tran r7 when v(tap7a)=half rise=1 td=$&tp
    let tp = r7
    meas tran r8 when v(tap8a)=half rise=1 td=$&tp
    if r8 > r0
      let drise[idx] = (r8 - r0)*1e12
    end

    * falling edge, from 0.7 V up
    let f0 = -1
    let f8 = -1
    if vv > 0.6
      meas tran f0 when v(tap0a)=half fall=$edge
      let tp = f0
      meas tran f1 when v(tap1a)=half fall=1 td=$&tp
      let tp = f1
      meas tran f2 when v(tap2a)=half fall=1 td=$&tp
      let tp = f2
      meas tran f3 when v(tap3a)=half fall=1 td=$&tp
      let tp = f3
      meas tran f4 when v(tap4a)=half fall=1 td=$&tp
      let tp = f4
      meas tran f5 when v(tap5a)=half fall=1 td=$&tp
      let tp = f5
      meas tran f6 when v(tap6a)=half fall=1 td=$&tp
      let tp = f6
      meas tran f7 when v(tap7a)=half fall=1 td=$&tp
      let tp = f7
      meas tran f8 when v(tap8a)=half fall=1 td=$&tp
      if f8 > f0
        let dfall[idx] = (f8 - f0)*1e12
      end
    end
    let idx = idx + 1
  end
end
end
end
setplot const

* per band figures and lock points
* The lock point is interpolated in 1/delay, which is close to linear in vctrl.
let b = 0
while b < 8
  let lo = drise[5*b]
  let hi = drise[5*b + 4]
  set sfx = "_lo_ps"
  echo "delay_b$&b$sfx = $&lo"
  set sfx = "_hi_ps"
  echo "delay_b$&b$sfx = $&hi"
  let j = 0
  while j < 4
    let da = drise[5*b + j]
    let db = drise[5*b + j + 1]
    if da > 0
      if db > 0
        if da >= 1562.5
          if db <= 1562.5
            let lock640[b] = vgrid[j] + 0.2*(1/1562.5 - 1/da)/(1/db - 1/da)
          end
        end
        if da >= 3125
          if db <= 3125
            let lock320[b] = vgrid[j] + 0.2*(1/3125 - 1/da)/(1/db - 1/da)
          end
        end
      end
    end
    let j = j + 1
  end
  let l6 = lock640[b]
  let l3 = lock320[b]
  set sfx = "_v"
  if l6 > 0
    echo "lock640_b$&b$sfx = $&l6"
  end
  if l3 > 0
    echo "lock320_b$&b$sfx = $&l3"
  end
  let b = b + 1
end

* range
let lo = drise[35]
let hi = drise[4]
let fmax = 1e6/hi
echo "f_max_mhz = $&fmax"
if lo > 0
  let fmin = 1e6/lo
  echo "f_min_mhz = $&fmin"
end

* band overlap
let ovl = 1000
let b = 0
while b < 7
  let top = drise[5*b]
  if drise[5*b + 5] < top
    let top = drise[5*b + 5]
  end
  let bot = drise[5*b + 4]
  if drise[5*b + 9] > bot
    let bot = drise[5*b + 9]
  end
  let narrow = drise[5*b] - drise[5*b + 4]
  if drise[5*b + 5] - drise[5*b + 9] < narrow
    let narrow = drise[5*b + 5] - drise[5*b + 9]
  end
  let share = 100*(top - bot)/narrow
  if share < ovl
    let ovl = share
  end
  let b = b + 1
end
echo "overlap_pct = $&ovl"

* rise and fall mismatch from 0.7 V up, and the longest cell at vcal
let rfmax = 0
let cellmax = 0
let k = 0
while k < 40
  if k - 5*floor(k/5) > 0
    let rf = abs(drise[k] - dfall[k])
    if rf > rfmax
      let rfmax = rf
    end
  end
  if k - 5*floor(k/5) = 2
    if drise[k]/8 > cellmax
      let cellmax = drise[k]/8
    end
  end
  let k = k + 1
end
echo "rise_fall_max_ps = $&rfmax"
echo "cell_max_0v9_ps = $&cellmax"

* lock runs at 640 and 320 MHz
* In each mode we take the band whose lock point is nearest vcal (0.9 V), run the line at
* that point and 50 mV either side, and read delay, supply power and the loop gain per cycle
* alpha = Ib * |d delay/d vctrl| / C for the 0.45 pF loop filter. The printed lock point is
* the grid estimate moved by one Newton step on these three runs.
foreach mode 640 320
  setplot const
  let tper = 1562.5e-12
  let lk = lock640
  if $mode = 320
    let tper = 3125e-12
    let lk = lock320
  end
  let best = -1
  let bestv = 0
  let b = 0
  while b < 8
    if lk[b] > 0
      if best < 0
        let best = b
        let bestv = lk[b]
      else
        if abs(lk[b] - 0.9) < abs(bestv - 0.9)
          let best = b
          let bestv = lk[b]
        end
      end
    end
    let b = b + 1
  end
  if best >= 0
    let x0 = best - 2*floor(best/2)
    let x1 = floor(best/2) - 2*floor(best/4)
    let x2 = floor(best/4)
    alterparam b0 = $&x0
    alterparam b1 = $&x1
    alterparam b2 = $&x2
    alterparam per = $&tper
    let n = 0
    foreach dv -0.05 0 0.05
      let vrun = bestv + $dv
      alterparam vc = $&vrun
      reset
      let ts = 0.2e-9 + 8*tper
      tran 10p $&ts
      let r0 = -1
      let r8 = -1
      meas tran r0 when v(tap0a)=half rise=4
      let tp = r0
      meas tran r1 when v(tap1a)=half rise=1 td=$&tp
      let tp = r1
      meas tran r2 when v(tap2a)=half rise=1 td=$&tp
      let tp = r2
      meas tran r3 when v(tap3a)=half rise=1 td=$&tp
      let tp = r3
      meas tran r4 when v(tap4a)=half rise=1 td=$&tp
      let tp = r4
      meas tran r5 when v(tap5a)=half rise=1 td=$&tp
      let tp = r5
      meas tran r6 when v(tap6a)=half rise=1 td=$&tp
      let tp = r6
      meas tran r7 when v(tap7a)=half rise=1 td=$&tp
      let tp = r7
      meas tran r8 when v(tap8a)=half rise=1 td=$&tp
      let dl[n] = (r8 - r0)*1e12
      let t1 = 0.2e-9 + 3*tper
      let t2 = 0.2e-9 + 7*tper
      meas tran iq avg i(vddq) from=$&t1 to=$&t2
      let ibl[n] = -iq
      if n = 1
        meas tran il avg i(vdd) from=$&t1 to=$&t2
        meas tran ir avg i(vddr) from=$&t1 to=$&t2
        meas tran ibb avg i(vddb) from=$&t1 to=$&t2
        let pline = -il*vsup*1e6
        let pref = -ir*vsup*1e6
        let pbias = -ibb*vsup*1e6
        let ptot = pline + pref + pbias
        meas tran tr4 trig v(tap4a) val=$&l20 rise=5 targ v(tap4a) val=$&l80 rise=5
        meas tran skp when v(ref_p)=half rise=5
        meas tran skn when v(ref_n)=half fall=5
        let trise = tr4*1e12
        let skew = (skp - skn)*1e12
        let steps = vector(8)
        let steps[0] = r1 - r0
        let steps[1] = r2 - r1
        let steps[2] = r3 - r2
        let steps[3] = r4 - r3
        let steps[4] = r5 - r4
        let steps[5] = r6 - r5
        let steps[6] = r7 - r6
        let steps[7] = r8 - r7
        let stepdev = 1e12*vecmax(abs(steps - mean(steps)))
      end
      let n = n + 1
    end
    setplot const
    let dlk = dl[1]
    let alpha = ibl[1]*abs(dl[0] - dl[2])*1e-12/0.1/cf
    let vfit = bestv + (dl[1] - tper*1e12)*0.1/(dl[0] - dl[2])
    set band = "_band"
    set volt = "_v"
    set ps = "_ps"
    set uw = "_uw"
    echo "lock$mode$band = $&best"
    echo "lock$mode$volt = $&vfit"
    echo "delay_lock$mode$ps = $&dlk"
    echo "alpha_lock$mode = $&alpha"
    echo "power_lock$mode$uw = $&ptot"
    echo "power_line_lock$mode$uw = $&pline"
    echo "power_ref_lock$mode$uw = $&pref"
    echo "power_bias_lock$mode$uw = $&pbias"
    echo "tap_rise_lock$mode$ps = $&trise"
    echo "ref_skew_lock$mode$ps = $&skew"
    echo "tap_step_dev_lock$mode$ps = $&stepdev"
  end
end
.endc

.end

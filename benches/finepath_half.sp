* finepath testbench, 320 MHz

.param per=3125p hr=1

* supplies, split for power
Vtap vdd_tap 0 {vdd}
Vfine vdd_fine 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vdiv vdd_div 0 {vdd}

* line bias for tap_mux's half-rate hold, band 7 as the line locks 320 MHz
* vctrl is held at 0.93 V at every corner, while the line bench puts band 7's 320 MHz lock point at 0.907,
* 0.969 and 0.908 V at tt, ss and ff, so the hold is within about 8% of its locked delay.
* The line's own gates on vbn and vbp are estimated as two capacitors.
Vbias vdd_bias 0 {vdd}
Vctl vctrl 0 0.93
Vb0 band0 0 {vdd*1}
Vb1 band1 0 {vdd*1}
Vb2 band2 0 {vdd*1}
Xbias vctrl vbn vbp ipump vdd_bias 0 line_bias
XMq ipump ipump vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cline_vbn vbn 0 180f
Cline_vbp vbp 0 330f

* Gray selects for the walk (one step each 40 MHz cycle, half a cycle from the load)
Vsela0 sela0 0 pwl(0 {vdd*0} {200p+14*per} {vdd*0} {200p+14*per+30p} {vdd*1} {200p+46*per} {vdd*1} {200p+46*per+30p} {vdd*0} {200p+78*per} {vdd*0} {200p+78*per+30p} {vdd*1} {200p+110*per} {vdd*1} {200p+110*per+30p} {vdd*0} {200p+150*per} {vdd*0} {200p+150*per+30p} {vdd*1} {200p+182*per} {vdd*1} {200p+182*per+30p} {vdd*0} {200p+214*per} {vdd*0} {200p+214*per+30p} {vdd*1} {200p+246*per} {vdd*1} {200p+246*per+30p} {vdd*0})
Vsela1 sela1 0 pwl(0 {vdd*0} {200p+30*per} {vdd*0} {200p+30*per+30p} {vdd*1} {200p+94*per} {vdd*1} {200p+94*per+30p} {vdd*0} {200p+166*per} {vdd*0} {200p+166*per+30p} {vdd*1} {200p+230*per} {vdd*1} {200p+230*per+30p} {vdd*0})
Vsela2 sela2 0 pwl(0 {vdd*0} {200p+62*per} {vdd*0} {200p+62*per+30p} {vdd*1} {200p+126*per} {vdd*1} {200p+126*per+30p} {vdd*0} {200p+134*per} {vdd*0} {200p+134*per+30p} {vdd*1} {200p+198*per} {vdd*1} {200p+198*per+30p} {vdd*0})
Vselb0 selb0 0 pwl(0 {vdd*0} {200p+6*per} {vdd*0} {200p+6*per+30p} {vdd*1} {200p+38*per} {vdd*1} {200p+38*per+30p} {vdd*0} {200p+70*per} {vdd*0} {200p+70*per+30p} {vdd*1} {200p+102*per} {vdd*1} {200p+102*per+30p} {vdd*0} {200p+158*per} {vdd*0} {200p+158*per+30p} {vdd*1} {200p+190*per} {vdd*1} {200p+190*per+30p} {vdd*0} {200p+222*per} {vdd*0} {200p+222*per+30p} {vdd*1} {200p+254*per} {vdd*1} {200p+254*per+30p} {vdd*0})
Vselb1 selb1 0 pwl(0 {vdd*0} {200p+22*per} {vdd*0} {200p+22*per+30p} {vdd*1} {200p+86*per} {vdd*1} {200p+86*per+30p} {vdd*0} {200p+174*per} {vdd*0} {200p+174*per+30p} {vdd*1} {200p+238*per} {vdd*1} {200p+238*per+30p} {vdd*0})
Vselb2 selb2 0 pwl(0 {vdd*0} {200p+54*per} {vdd*0} {200p+54*per+30p} {vdd*1} {200p+118*per} {vdd*1} {200p+118*per+30p} {vdd*0} {200p+142*per} {vdd*0} {200p+142*per+30p} {vdd*1} {200p+206*per} {vdd*1} {200p+206*per+30p} {vdd*0})
Vhr half_rate 0 {vdd*hr}
Vrst reset_n 0 {vdd}
Vmrst mux_reset_n 0 pwl(0 0 1n 0 1.04n {vdd})
Vpick load_pick 0 0

* taps from ideal edges, two buffered copies each and a third on tap 6 for the divider
* The edges are tanh shapes with the 10-90% time (32 ps) of a 40 ps ramp. A pulse source puts a
* breakpoint at each of its corners, where ngspice cuts the step to a tenth, and the 36 corners a period
* more than doubled the run time. Each source is held high until a quarter period before its first fall.
.subckt bench_tapbuf in out vdd
XMn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Cw out 0 3f $ estimated wire load
.ends bench_tapbuf
Bph0 src0 0 v = time < ({200p+20p+0*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+0*per/8})))))
Rph0 src0 ph0 300
Xbuf0a ph0 tap0a vdd_tap bench_tapbuf
Xbuf0b ph0 tap0b vdd_tap bench_tapbuf
Bph1 src1 0 v = time < ({200p+20p+1*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+1*per/8})))))
Rph1 src1 ph1 300
Xbuf1a ph1 tap1a vdd_tap bench_tapbuf
Xbuf1b ph1 tap1b vdd_tap bench_tapbuf
Bph2 src2 0 v = time < ({200p+20p+2*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+2*per/8})))))
Rph2 src2 ph2 300
Xbuf2a ph2 tap2a vdd_tap bench_tapbuf
Xbuf2b ph2 tap2b vdd_tap bench_tapbuf
Bph3 src3 0 v = time < ({200p+20p+3*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+3*per/8})))))
Rph3 src3 ph3 300
Xbuf3a ph3 tap3a vdd_tap bench_tapbuf
Xbuf3b ph3 tap3b vdd_tap bench_tapbuf
Bph4 src4 0 v = time < ({200p+20p+4*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+4*per/8})))))
Rph4 src4 ph4 300
Xbuf4a ph4 tap4a vdd_tap bench_tapbuf
Xbuf4b ph4 tap4b vdd_tap bench_tapbuf
Bph5 src5 0 v = time < ({200p+20p+5*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+5*per/8})))))
Rph5 src5 ph5 300
Xbuf5a ph5 tap5a vdd_tap bench_tapbuf
Xbuf5b ph5 tap5b vdd_tap bench_tapbuf
Bph6 src6 0 v = time < ({200p+20p+6*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+6*per/8})))))
Rph6 src6 ph6 300
Xbuf6a ph6 tap6a vdd_tap bench_tapbuf
Xbuf6b ph6 tap6b vdd_tap bench_tapbuf
Bph7 src7 0 v = time < ({200p+20p+7*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+7*per/8})))))
Rph7 src7 ph7 300
Xbuf7a ph7 tap7a vdd_tap bench_tapbuf
Xbuf7b ph7 tap7b vdd_tap bench_tapbuf
Bph8 src8 0 v = time < ({200p+20p+8*per/8-per/4}) ? {vdd} :
+ {vdd/2}*(1 - tanh({2.2*per/(2*pi*32p)}*sin({2*pi/per}*(time - ({200p+20p+8*per/8})))))
Rph8 src8 ph8 300
Xbuf8a ph8 tap8a vdd_tap bench_tapbuf
Xbuf8b ph8 tap8b vdd_tap bench_tapbuf
Xbuf6c ph6 tap6c vdd_tap bench_tapbuf
Cw_tap6c tap6c 0 3f $ estimated wire load

* divider for the load strobe, started two states ahead of its first load
Xdiv tap6c half_rate reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic vdd_div 0 johnson_divider
.ic v(xdiv.qbd1)=0 v(xdiv.qbd2)=0 v(xdiv.qbd3)={vdd} v(xdiv.qbd4)={vdd}
+ v(xdiv.qbd5)={vdd} v(xdiv.qbd6)={vdd} v(xdiv.qbd7)={vdd} v(xdiv.qbd8)={vdd} v(xdiv.qbd9)={vdd}
Cp0 phase0 0 3f
Cp1 phase1 0 3f
Cp2 phase2 0 3f
Cp3 phase3 0 3f
Cp4 phase4 0 3f
Cp5 phase5 0 3f
Cp6 phase6 0 3f
Cp7 phase7 0 3f
Cp8 phase8 0 3f
Cp9 phase9 0 3f
Cp10 phase10 0 3f
Cp11 phase11 0 3f
Cp12 phase12 0 3f
Cp13 phase13 0 3f
Cp14 phase14 0 3f
Cp15 phase15 0 3f
Cstrobe strobe 0 4f
Clogic clk_logic 0 20f
Cw_load load 0 6f $ retimer load gate and wire

* fine path
Xmux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b tap7b tap8b
+ sela0 sela1 sela2 selb0 selb1 selb2 load half_rate mux_reset_n vbn vbp band0 band1 band2 out_a out_b vdd_fine 0 tap_mux
Xint out_a out_b half_rate fine vdd_fine 0 interpolator
Xdrv fine clk_fine vdd_drv 0 output_driver
Cw_out_a out_a 0 3f $ estimated wire load
Cw_out_b out_b 0 3f $ estimated wire load
Cw_fine fine 0 3f $ estimated wire load
Cload clk_fine 0 50f

.save v(ph0) v(tap0b) v(clk_fine) v(load) v(vdd_tap) i(vfine) i(vdrv)
.save v(xmux.na0) v(xmux.na1) v(xmux.na2) v(xmux.na3) v(xmux.na4) v(xmux.na5) v(xmux.na6) v(xmux.na7)
.save v(xmux.pa0) v(xmux.pa1) v(xmux.pa2) v(xmux.pa3) v(xmux.pa4) v(xmux.pa5) v(xmux.pa6) v(xmux.pa7)
.save v(xmux.nb1) v(xmux.nb2) v(xmux.nb3) v(xmux.nb4) v(xmux.nb5) v(xmux.nb6) v(xmux.nb7) v(xmux.nb8)
.save v(xmux.pb1) v(xmux.pb2) v(xmux.pb3) v(xmux.pb4) v(xmux.pb5) v(xmux.pb6) v(xmux.pb7) v(xmux.pb8)

* KLU gives the same time points and edges as the default solver in half the CPU time.
.options klu

.control
let tper = 3125e-12
let ncyc = 8
let nsteps = 32
let dt = tper/50
let lsb = tper/16
let lsbps = lsb*1e12
let tstop = 200e-12 + (ncyc*(nsteps + 1) + 2)*tper
* The step ceiling is 31.25 ps, as at 640 MHz, because at T/50 the clk_fine edges came out up to 20 ps off.
let tmax = 31.25e-12
tran $&dt $&tstop 0 $&tmax
linearize
let vh = v(vdd_tap)[0]/2
set vhs = "$&vh"
let npts = length(time)

* gate change of every step against the window
* Every edge on the four gates of the step must fall inside the time when both candidate taps are low,
* T/8 to T/2 after the earlier one falls.
set newgate = ( b1 a1 b2 a2 b3 a3 b4 a4 b5 a5 b6 a6 b7 a7 b8 a0 a7 b7 a6 b6 a5 b5 a4 b4 a3 b3 a2 b2 a1 b1 a0 b8 )
set oldgate = ( b8 a0 b1 a1 b2 a2 b3 a3 b4 a4 b5 a5 b6 a6 b7 a7 a0 b8 a7 b7 a6 b6 a5 b5 a4 b4 a3 b3 a2 b2 a1 b1 )
set earlier = ( 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 7 7 6 6 5 5 4 4 3 3 2 2 1 1 0 0 )
let tf0 = -1
let hi = v(tap0b) gt $vhs
let fl = (1 - hi[1,npts-1])*hi[0,npts-2]
let wt = fl*(npts - vector(npts-1))
if vecmax(wt) gt 0
  let i = npts - vecmax(wt)
  let tf0 = time[i] + dt*(v(tap0b)[i] - vh)/(v(tap0b)[i] - v(tap0b)[i+1])
end
let early = 1e6
let late = 1e6
let unloaded = 0
let n = 1
while n le nsteps
  set sn = "$&n"
  let ts = 200e-12 + (ncyc*n - 2)*tper
  let i0 = floor(ts/dt)
  let i1 = i0 + ncyc*50
  let m = i1 - i0 + 1
  let ix = vector(m-1)
  let found = 1
  let tq = vector(4)
  let e = 0
  foreach net n$newgate[$sn] p$newgate[$sn] n$oldgate[$sn] p$oldgate[$sn]
    let seg = v(xmux.$net)[i0,i1]
    let hi = seg gt $vhs
    let cr = hi[1,m-1]*(1 - hi[0,m-2]) + (1 - hi[1,m-1])*hi[0,m-2]
    let wt = cr*(m - ix)
    let tq[e] = -1
    if vecmax(wt) gt 0
      let j = m - vecmax(wt)
      let tq[e] = time[i0 + j] + dt*(seg[j] - vh)/(seg[j] - seg[j+1])
    else
      let found = 0
    end
    let e = e + 1
  end
  if found
    let ton = vecmin(tq)
    let toff = vecmax(tq)
    let rel = ton - tf0 - $earlier[$sn]*tper/8
    let rel = rel - tper*floor(rel/tper)
    let reloff = rel + toff - ton
    let mlo = (rel - tper/8)*1e12
    let mhi = (tper/2 - reloff)*1e12
    echo "step $sn to $newgate[$sn]: gates switch $&rel to $&reloff s after the earlier tap falls"
  else
    echo "step $sn to $newgate[$sn]: no gate change"
    let unloaded = unloaded + 1
    let mlo = -tper*1e12
    let mhi = -tper*1e12
  end
  if mlo lt early
    let early = mlo
  end
  if mhi lt late
    let late = mhi
  end
  let n = n + 1
end
echo "unloaded_steps = $&unloaded"
echo "land_margin_early_ps = $&early"
echo "land_margin_late_ps = $&late"

* delay, duty and step of every code on the way up
let dl = vector(16)
let dc = vector(16)
let n = 0
while n lt 16
  let tref = 200e-12 + (ncyc*n + 4)*tper
  let i0 = floor((tref + (n - 2)*lsb)/dt)
  let i1 = i0 + 2*50
  let m = i1 - i0 + 1
  let ix = vector(m-1)
  let seg = v(clk_fine)[i0,i1]
  let hi = seg gt $vhs
  let ri = hi[1,m-1]*(1 - hi[0,m-2])
  let fa = (1 - hi[1,m-1])*hi[0,m-2]
  let wr = ri*(m - ix)
  let wf = fa*(m - ix)
  let j = m - vecmax(wr)
  let trise = time[i0 + j] + dt*(vh - seg[j])/(seg[j+1] - seg[j])
  let wf = wf*(ix gt j)
  let j2 = m - vecmax(wf)
  let tfall = time[i0 + j2] + dt*(seg[j2] - vh)/(seg[j2] - seg[j2+1])
  let wr = wr*(ix gt j2)
  let j3 = m - vecmax(wr)
  let tnext = time[i0 + j3] + dt*(vh - seg[j3])/(seg[j3+1] - seg[j3])
  if vecmax(ri) = 0 or j2 ge m or j3 ge m
    echo "code $&n: no whole clk_fine cycle found"
    let unloaded = unloaded + 1
  end
  let dl[n] = (trise - tref)*1e12
  let dc[n] = 100*(tfall - trise)/(tnext - trise)
  let d = dl[n]
  set sc = "$&n"
  echo "delay_c{$sc}_ps = $&d"
  let n = n + 1
end
let st = dl[1,15] - dl[0,14]
let wrap = dl[0] + tper*1e12 - dl[15]
let errmax = vecmax(abs(st - lsbps))
if abs(wrap - lsbps) gt errmax
  let errmax = abs(wrap - lsbps)
end
let dnl = errmax/lsbps
echo "step_err_max_ps = $&errmax"
echo "dnl_est_lsb = $&dnl"
let ramp = vector(16)*lsbps
let inl = dl - dl[0] - ramp
let inl = inl - mean(inl)
let inlmax = vecmax(abs(inl))/lsbps
echo "inl_est_lsb = $&inlmax"
let dmin = vecmin(dc)
let dmax = vecmax(dc)
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"

* power over four whole 40 MHz cycles of the walk
let i0 = floor((200e-12 + ncyc*4*tper)/dt)
let i1 = i0 + ncyc*4*50
let pfine = -mean(i(vfine)[i0,i1])*v(vdd_tap)[0]*1e6
let pdrv = -mean(i(vdrv)[i0,i1])*v(vdd_tap)[0]*1e6
echo "power_mux_interp_uw = $&pfine"
echo "power_driver_uw = $&pdrv"

* clk_fine pulses shorter than 0.4 T once the first load has landed
let after = time gt 12.5e-9
let hi = v(clk_fine) gt $vhs
let rise = hi[1,npts-1]*(1 - hi[0,npts-2])*after[1,npts-1]
let fall = (1 - hi[1,npts-1])*hi[0,npts-2]*after[1,npts-1]
let l = length(rise)
let runts = 0
let s = 1
let smax = 0.4*50
while s lt smax
  let runts = runts + mean(rise[0,l-1-s]*fall[s,l-1])*(l-s) + mean(fall[0,l-1-s]*rise[s,l-1])*(l-s)
  let s = s + 1
end
echo "runt_pulses = $&runts"
let edges = mean(rise)*l
echo "walk_rising_edges = $&edges"
.endc
.end

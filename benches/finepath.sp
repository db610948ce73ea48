* finepath testbench

* code, mode and walk
.param per=1562.5p hr=0 code=0 walk=0 ibias=35u
.param kk={floor(code/2)} hh={code-2*floor(code/2)} jj={kk+hh-8*floor((kk+hh)/8)}
.param ka0={floor(kk/1)-2*floor(kk/2)} ka1={floor(kk/2)-2*floor(kk/4)} ka2={floor(kk/4)}
.param jb0={floor(jj/1)-2*floor(jj/2)} jb1={floor(jj/2)-2*floor(jj/4)} jb2={floor(jj/4)}
.param sa0={abs(ka0-ka1)} sa1={abs(ka1-ka2)} sa2={ka2} sb0={abs(jb0-jb1)} sb1={abs(jb1-jb2)} sb2={jb2}

* supplies, split for power
Vtap vdd_tap 0 {vdd}
Vfine vdd_fine 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* selects: static code, or the walk with one load pulse a step
Vsela0 sela0 0 pwl(0 {vdd*(walk*0+(1-walk)*sa0)} {8*per} {vdd*(walk*0+(1-walk)*sa0)} {8*per+30p} {vdd*(walk*1+(1-walk)*sa0)} {24*per} {vdd*(walk*1+(1-walk)*sa0)} {24*per+30p} {vdd*(walk*0+(1-walk)*sa0)} {40*per} {vdd*(walk*0+(1-walk)*sa0)} {40*per+30p} {vdd*(walk*1+(1-walk)*sa0)} {56*per} {vdd*(walk*1+(1-walk)*sa0)} {56*per+30p} {vdd*(walk*0+(1-walk)*sa0)} {76*per} {vdd*(walk*0+(1-walk)*sa0)} {76*per+30p} {vdd*(walk*1+(1-walk)*sa0)} {92*per} {vdd*(walk*1+(1-walk)*sa0)} {92*per+30p} {vdd*(walk*0+(1-walk)*sa0)} {108*per} {vdd*(walk*0+(1-walk)*sa0)} {108*per+30p} {vdd*(walk*1+(1-walk)*sa0)} {124*per} {vdd*(walk*1+(1-walk)*sa0)} {124*per+30p} {vdd*(walk*0+(1-walk)*sa0)})
Vsela1 sela1 0 pwl(0 {vdd*(walk*0+(1-walk)*sa1)} {16*per} {vdd*(walk*0+(1-walk)*sa1)} {16*per+30p} {vdd*(walk*1+(1-walk)*sa1)} {48*per} {vdd*(walk*1+(1-walk)*sa1)} {48*per+30p} {vdd*(walk*0+(1-walk)*sa1)} {84*per} {vdd*(walk*0+(1-walk)*sa1)} {84*per+30p} {vdd*(walk*1+(1-walk)*sa1)} {116*per} {vdd*(walk*1+(1-walk)*sa1)} {116*per+30p} {vdd*(walk*0+(1-walk)*sa1)})
Vsela2 sela2 0 pwl(0 {vdd*(walk*0+(1-walk)*sa2)} {32*per} {vdd*(walk*0+(1-walk)*sa2)} {32*per+30p} {vdd*(walk*1+(1-walk)*sa2)} {64*per} {vdd*(walk*1+(1-walk)*sa2)} {64*per+30p} {vdd*(walk*0+(1-walk)*sa2)} {68*per} {vdd*(walk*0+(1-walk)*sa2)} {68*per+30p} {vdd*(walk*1+(1-walk)*sa2)} {100*per} {vdd*(walk*1+(1-walk)*sa2)} {100*per+30p} {vdd*(walk*0+(1-walk)*sa2)})
Vselb0 selb0 0 pwl(0 {vdd*(walk*0+(1-walk)*sb0)} {4*per} {vdd*(walk*0+(1-walk)*sb0)} {4*per+30p} {vdd*(walk*1+(1-walk)*sb0)} {20*per} {vdd*(walk*1+(1-walk)*sb0)} {20*per+30p} {vdd*(walk*0+(1-walk)*sb0)} {36*per} {vdd*(walk*0+(1-walk)*sb0)} {36*per+30p} {vdd*(walk*1+(1-walk)*sb0)} {52*per} {vdd*(walk*1+(1-walk)*sb0)} {52*per+30p} {vdd*(walk*0+(1-walk)*sb0)} {80*per} {vdd*(walk*0+(1-walk)*sb0)} {80*per+30p} {vdd*(walk*1+(1-walk)*sb0)} {96*per} {vdd*(walk*1+(1-walk)*sb0)} {96*per+30p} {vdd*(walk*0+(1-walk)*sb0)} {112*per} {vdd*(walk*0+(1-walk)*sb0)} {112*per+30p} {vdd*(walk*1+(1-walk)*sb0)} {128*per} {vdd*(walk*1+(1-walk)*sb0)} {128*per+30p} {vdd*(walk*0+(1-walk)*sb0)})
Vselb1 selb1 0 pwl(0 {vdd*(walk*0+(1-walk)*sb1)} {12*per} {vdd*(walk*0+(1-walk)*sb1)} {12*per+30p} {vdd*(walk*1+(1-walk)*sb1)} {44*per} {vdd*(walk*1+(1-walk)*sb1)} {44*per+30p} {vdd*(walk*0+(1-walk)*sb1)} {88*per} {vdd*(walk*0+(1-walk)*sb1)} {88*per+30p} {vdd*(walk*1+(1-walk)*sb1)} {120*per} {vdd*(walk*1+(1-walk)*sb1)} {120*per+30p} {vdd*(walk*0+(1-walk)*sb1)})
Vselb2 selb2 0 pwl(0 {vdd*(walk*0+(1-walk)*sb2)} {28*per} {vdd*(walk*0+(1-walk)*sb2)} {28*per+30p} {vdd*(walk*1+(1-walk)*sb2)} {60*per} {vdd*(walk*1+(1-walk)*sb2)} {60*per+30p} {vdd*(walk*0+(1-walk)*sb2)} {72*per} {vdd*(walk*0+(1-walk)*sb2)} {72*per+30p} {vdd*(walk*1+(1-walk)*sb2)} {104*per} {vdd*(walk*1+(1-walk)*sb2)} {104*per+30p} {vdd*(walk*0+(1-walk)*sb2)})
Vload load 0 pwl(0 {vdd} {2*per} {vdd} {2*per+30p} {vdd*(1-walk)} {5*per} {vdd*(1-walk)} {5*per+30p} {vdd} {6.5*per} {vdd} {6.5*per+30p} {vdd*(1-walk)} {9.3125*per} {vdd*(1-walk)} {9.3125*per+30p} {vdd} {10.8125*per} {vdd} {10.8125*per+30p} {vdd*(1-walk)} {13.625*per} {vdd*(1-walk)} {13.625*per+30p} {vdd} {15.125*per} {vdd} {15.125*per+30p} {vdd*(1-walk)} {17.9375*per} {vdd*(1-walk)} {17.9375*per+30p} {vdd} {19.4375*per} {vdd} {19.4375*per+30p} {vdd*(1-walk)} {21.25*per} {vdd*(1-walk)} {21.25*per+30p} {vdd} {22.75*per} {vdd} {22.75*per+30p} {vdd*(1-walk)} {25.5625*per} {vdd*(1-walk)} {25.5625*per+30p} {vdd} {27.0625*per} {vdd} {27.0625*per+30p} {vdd*(1-walk)} {29.875*per} {vdd*(1-walk)} {29.875*per+30p} {vdd} {31.375*per} {vdd} {31.375*per+30p} {vdd*(1-walk)} {33.1875*per} {vdd*(1-walk)} {33.1875*per+30p} {vdd} {34.6875*per} {vdd} {34.6875*per+30p} {vdd*(1-walk)} {37.5*per} {vdd*(1-walk)} {37.5*per+30p} {vdd} {39*per} {vdd} {39*per+30p} {vdd*(1-walk)} {41.8125*per} {vdd*(1-walk)} {41.8125*per+30p} {vdd} {43.3125*per} {vdd} {43.3125*per+30p} {vdd*(1-walk)} {45.125*per} {vdd*(1-walk)} {45.125*per+30p} {vdd} {46.625*per} {vdd} {46.625*per+30p} {vdd*(1-walk)} {49.4375*per} {vdd*(1-walk)} {49.4375*per+30p} {vdd} {50.9375*per} {vdd} {50.9375*per+30p} {vdd*(1-walk)} {53.75*per} {vdd*(1-walk)} {53.75*per+30p} {vdd} {55.25*per} {vdd} {55.25*per+30p} {vdd*(1-walk)} {57.0625*per} {vdd*(1-walk)} {57.0625*per+30p} {vdd} {58.5625*per} {vdd} {58.5625*per+30p} {vdd*(1-walk)} {61.375*per} {vdd*(1-walk)} {61.375*per+30p} {vdd} {62.875*per} {vdd} {62.875*per+30p} {vdd*(1-walk)} {65.6875*per} {vdd*(1-walk)} {65.6875*per+30p} {vdd} {67.1875*per} {vdd} {67.1875*per+30p} {vdd*(1-walk)} {69*per} {vdd*(1-walk)} {69*per+30p} {vdd} {70.5*per} {vdd} {70.5*per+30p} {vdd*(1-walk)} {73.3125*per} {vdd*(1-walk)} {73.3125*per+30p} {vdd} {74.8125*per} {vdd} {74.8125*per+30p} {vdd*(1-walk)} {77.625*per} {vdd*(1-walk)} {77.625*per+30p} {vdd} {79.125*per} {vdd} {79.125*per+30p} {vdd*(1-walk)} {81.9375*per} {vdd*(1-walk)} {81.9375*per+30p} {vdd} {83.4375*per} {vdd} {83.4375*per+30p} {vdd*(1-walk)} {85.25*per} {vdd*(1-walk)} {85.25*per+30p} {vdd} {86.75*per} {vdd} {86.75*per+30p} {vdd*(1-walk)} {89.5625*per} {vdd*(1-walk)} {89.5625*per+30p} {vdd} {91.0625*per} {vdd} {91.0625*per+30p} {vdd*(1-walk)} {93.875*per} {vdd*(1-walk)} {93.875*per+30p} {vdd} {95.375*per} {vdd} {95.375*per+30p} {vdd*(1-walk)} {97.1875*per} {vdd*(1-walk)} {97.1875*per+30p} {vdd} {98.6875*per} {vdd} {98.6875*per+30p} {vdd*(1-walk)} {101.5*per} {vdd*(1-walk)} {101.5*per+30p} {vdd} {103*per} {vdd} {103*per+30p} {vdd*(1-walk)} {105.812*per} {vdd*(1-walk)} {105.812*per+30p} {vdd} {107.312*per} {vdd} {107.312*per+30p} {vdd*(1-walk)} {109.125*per} {vdd*(1-walk)} {109.125*per+30p} {vdd} {110.625*per} {vdd} {110.625*per+30p} {vdd*(1-walk)} {113.438*per} {vdd*(1-walk)} {113.438*per+30p} {vdd} {114.938*per} {vdd} {114.938*per+30p} {vdd*(1-walk)} {117.75*per} {vdd*(1-walk)} {117.75*per+30p} {vdd} {119.25*per} {vdd} {119.25*per+30p} {vdd*(1-walk)} {121.062*per} {vdd*(1-walk)} {121.062*per+30p} {vdd} {122.562*per} {vdd} {122.562*per+30p} {vdd*(1-walk)} {125.375*per} {vdd*(1-walk)} {125.375*per+30p} {vdd} {126.875*per} {vdd} {126.875*per+30p} {vdd*(1-walk)} {129.688*per} {vdd*(1-walk)} {129.688*per+30p} {vdd} {131.188*per} {vdd} {131.188*per+30p} {vdd*(1-walk)})
Vhr half_rate 0 {vdd*hr}

* starving bias, diodes as in line_bias
Ibn vdd_tap vbn {ibias}
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
Ibp vbp 0 {ibias}
XMbp vbp vbp vdd_tap vdd_tap sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taps, two buffered copies each
.subckt bench_tapbuf in out vdd
XMn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Cw out 0 3f $ estimated wire load
.ends bench_tapbuf
Vph0 src0 0 pulse({vdd} 0 {200p+0*per/8} 40p 40p {per/2-40p} {per})
Rph0 src0 ph0 300
Xbuf0a ph0 tap0a vdd_tap bench_tapbuf
Xbuf0b ph0 tap0b vdd_tap bench_tapbuf
Vph1 src1 0 pulse({vdd} 0 {200p+1*per/8} 40p 40p {per/2-40p} {per})
Rph1 src1 ph1 300
Xbuf1a ph1 tap1a vdd_tap bench_tapbuf
Xbuf1b ph1 tap1b vdd_tap bench_tapbuf
Vph2 src2 0 pulse({vdd} 0 {200p+2*per/8} 40p 40p {per/2-40p} {per})
Rph2 src2 ph2 300
Xbuf2a ph2 tap2a vdd_tap bench_tapbuf
Xbuf2b ph2 tap2b vdd_tap bench_tapbuf
Vph3 src3 0 pulse({vdd} 0 {200p+3*per/8} 40p 40p {per/2-40p} {per})
Rph3 src3 ph3 300
Xbuf3a ph3 tap3a vdd_tap bench_tapbuf
Xbuf3b ph3 tap3b vdd_tap bench_tapbuf
Vph4 src4 0 pulse({vdd} 0 {200p+4*per/8} 40p 40p {per/2-40p} {per})
Rph4 src4 ph4 300
Xbuf4a ph4 tap4a vdd_tap bench_tapbuf
Xbuf4b ph4 tap4b vdd_tap bench_tapbuf
Vph5 src5 0 pulse({vdd} 0 {200p+5*per/8} 40p 40p {per/2-40p} {per})
Rph5 src5 ph5 300
Xbuf5a ph5 tap5a vdd_tap bench_tapbuf
Xbuf5b ph5 tap5b vdd_tap bench_tapbuf
Vph6 src6 0 pulse({vdd} 0 {200p+6*per/8} 40p 40p {per/2-40p} {per})
Rph6 src6 ph6 300
Xbuf6a ph6 tap6a vdd_tap bench_tapbuf
Xbuf6b ph6 tap6b vdd_tap bench_tapbuf
Vph7 src7 0 pulse({vdd} 0 {200p+7*per/8} 40p 40p {per/2-40p} {per})
Rph7 src7 ph7 300
Xbuf7a ph7 tap7a vdd_tap bench_tapbuf
Xbuf7b ph7 tap7b vdd_tap bench_tapbuf
Vph8 src8 0 pulse({vdd} 0 {200p+8*per/8} 40p 40p {per/2-40p} {per})
Rph8 src8 ph8 300
Xbuf8a ph8 tap8a vdd_tap bench_tapbuf
Xbuf8b ph8 tap8b vdd_tap bench_tapbuf

* fine path
Xmux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b tap7b tap8b sela0 sela1 sela2 selb0 selb1 selb2 load fine vbn vbp out_a out_b vdd_fine 0 tap_mux
Xint out_a out_b half_rate fine vdd_fine 0 interpolator
Xdrv fine clk_fine vdd_drv 0 output_driver
Cload clk_fine 0 50f

.tran 2p 10n
.control
let tper = 1562.5e-12
let lsb = tper/16
let lsbps = lsb*1e12

* static codes at 640 MHz
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 2p 10n
  let vh = v(vdd_tap)[0]/2
  meas tran tref when v(ph0)=vh fall=4
  let tstart = tref + $c*lsb - 2*lsb
  meas tran trise when v(clk_fine)=vh rise=1 td=$&tstart
  let tstart = trise + 1p
  meas tran tfall when v(clk_fine)=vh fall=1 td=$&tstart
  meas tran tnext when v(clk_fine)=vh rise=1 td=$&tstart
  let dly = (trise - tref)*1e12
  let duty = 100*(tfall - trise)/(tnext - trise)
  echo "delay_c{$c}_ps = $&dly"
  set dly{$c} = "$&dly"
  set duty{$c} = "$&duty"
  if $c = 5
    let tend = tref + 4*tper
    meas tran ifine avg i(vfine) from=$&tref to=$&tend
    meas tran idrv avg i(vdrv) from=$&tref to=$&tend
    let pfine = -ifine*v(vdd_fine)[0]*1e6
    let pdrv = -idrv*v(vdd_drv)[0]*1e6
    echo "power_mux_interp_uw = $&pfine"
    echo "power_driver_uw = $&pdrv"
  end
end

* steps, DNL and INL
compose dl values $dly0 $dly1 $dly2 $dly3 $dly4 $dly5 $dly6 $dly7 $dly8 $dly9 $dly10 $dly11 $dly12 $dly13 $dly14 $dly15
compose dc values $duty0 $duty1 $duty2 $duty3 $duty4 $duty5 $duty6 $duty7 $duty8 $duty9 $duty10 $duty11 $duty12 $duty13 $duty14 $duty15
let st = dl[1,15] - dl[0,14]
let wrap = dl[0] + tper*1e12 - dl[15]
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let s = st[$c]
  echo "step_c{$c}_ps = $&s"
end
echo "step_c15_ps = $&wrap"
let errmax = vecmax(abs(st - lsbps))
if abs(wrap - lsbps) > errmax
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
let dworst = dmax
if 50 - dmin > dmax - 50
  let dworst = dmin
end
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "duty_pct = $&dworst"

* code walk at 640 MHz, up and down across the wrap
alterparam walk = 1
reset
tran 5p 210n
let vh = v(vdd_tap)[0]/2
meas tran tf0 when v(tap0b)=vh fall=1
let early = 1e6
let late = 1e6
let tstep = 4*tper
meas tran ten when v(xmux.en_b1)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b8)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 0*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 8*tper
meas tran ten when v(xmux.en_a1)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a0)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 0*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 12*tper
meas tran ten when v(xmux.en_b2)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b1)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 1*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 16*tper
meas tran ten when v(xmux.en_a2)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a1)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 1*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 20*tper
meas tran ten when v(xmux.en_b3)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b2)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 2*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 24*tper
meas tran ten when v(xmux.en_a3)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a2)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 2*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 28*tper
meas tran ten when v(xmux.en_b4)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b3)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 3*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 32*tper
meas tran ten when v(xmux.en_a4)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a3)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 3*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 36*tper
meas tran ten when v(xmux.en_b5)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b4)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 4*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 40*tper
meas tran ten when v(xmux.en_a5)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a4)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 4*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 44*tper
meas tran ten when v(xmux.en_b6)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b5)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 5*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 48*tper
meas tran ten when v(xmux.en_a6)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a5)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 5*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 52*tper
meas tran ten when v(xmux.en_b7)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b6)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 6*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 56*tper
meas tran ten when v(xmux.en_a7)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a6)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 6*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 60*tper
meas tran ten when v(xmux.en_b8)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b7)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 7*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 64*tper
meas tran ten when v(xmux.en_a0)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a7)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 7*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 68*tper
meas tran ten when v(xmux.en_a7)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a0)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 0*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 72*tper
meas tran ten when v(xmux.en_b7)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b8)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 7*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 76*tper
meas tran ten when v(xmux.en_a6)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a7)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 7*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 80*tper
meas tran ten when v(xmux.en_b6)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b7)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 6*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 84*tper
meas tran ten when v(xmux.en_a5)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a6)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 6*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 88*tper
meas tran ten when v(xmux.en_b5)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b6)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 5*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 92*tper
meas tran ten when v(xmux.en_a4)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a5)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 5*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 96*tper
meas tran ten when v(xmux.en_b4)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b5)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 4*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 100*tper
meas tran ten when v(xmux.en_a3)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a4)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 4*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 104*tper
meas tran ten when v(xmux.en_b3)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b4)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 3*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 108*tper
meas tran ten when v(xmux.en_a2)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a3)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 3*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 112*tper
meas tran ten when v(xmux.en_b2)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b3)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 2*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 116*tper
meas tran ten when v(xmux.en_a1)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a2)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 2*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 120*tper
meas tran ten when v(xmux.en_b1)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b2)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 1*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 124*tper
meas tran ten when v(xmux.en_a0)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_a1)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 1*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - 0)*1e12
let mhi = (3*tper/8 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
let tstep = 128*tper
meas tran ten when v(xmux.en_b8)=vh rise=1 td=$&tstep
meas tran toff when v(xmux.en_b1)=vh fall=1 td=$&tstep
let rel = ten - tf0 - 0*tper/8
let rel = rel - tper*floor(rel/tper)
let reloff = rel + toff - ten
let mlo = (rel - tper/8)*1e12
let mhi = (tper/2 - reloff)*1e12
if mlo < early
  let early = mlo
end
if mhi < late
  let late = mhi
end
echo "land_margin_early_ps = $&early"
echo "land_margin_late_ps = $&late"
let tsettle = 4*tper
set vhs = "$&vh"
set tss = "$&tsettle"
linearize v(clk_fine)
let bb = v(clk_fine) gt $vhs
let after = time gt $tss
let n = length(bb)
let rise = bb[1,n-1]*(1 - bb[0,n-2])*after[1,n-1]
let fall = (1 - bb[1,n-1])*bb[0,n-2]*after[1,n-1]
let l = length(rise)
let runts = 0
let s = 1
let smax = 0.4*1562.5e-12/5e-12
while s < smax
  let runts = runts + mean(rise[0,l-1-s]*fall[s,l-1])*(l-s) + mean(fall[0,l-1-s]*rise[s,l-1])*(l-s)
  let s = s + 1
end
echo "runt_pulses = $&runts"
let edges = mean(rise)*l
echo "walk_rising_edges = $&edges"

* half rate, 320 MHz
alterparam walk = 0
alterparam per = 3125p
alterparam hr = 1
foreach c 0 1 2
  alterparam code = $c
  reset
  tran 4p 20n
  let vh = v(vdd_tap)[0]/2
  meas tran tref when v(ph0)=vh fall=4
  let tstart = tref + $c*2*lsb - 4*lsb
  meas tran trise when v(clk_fine)=vh rise=1 td=$&tstart
  let tstart = trise + 1p
  meas tran tfall when v(clk_fine)=vh fall=1 td=$&tstart
  meas tran tnext when v(clk_fine)=vh rise=1 td=$&tstart
  let dly = (trise - tref)*1e12
  let duty = 100*(tfall - trise)/(tnext - trise)
  echo "delay_half_c{$c}_ps = $&dly"
  echo "duty_half_c{$c}_pct = $&duty"
  set hdly{$c} = "$&dly"
end
compose hl values $hdly0 $hdly1 $hdly2
let hs0 = hl[1] - hl[0]
let hs1 = hl[2] - hl[1]
echo "step_half_c0_ps = $&hs0"
echo "step_half_c1_ps = $&hs1"
.endc
.end

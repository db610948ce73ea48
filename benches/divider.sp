johnson_divider testbench

.param per=1562.5p hr=0 rst0=0 release=4n

* supplies, the divider on its own source for the power figure
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* tap 6, bench clock shaped by two inverters like a tap buffer
Vclk clk_src 0 pulse(0 {vdd} 200p 40p 40p {per/2-40p} {per})
Rclk clk_src clk_r 500
XMb1p clk_b clk_r vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMb1n clk_b clk_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb2p tap6 clk_b vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMb2n tap6 clk_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ctap6 tap6 0 4f

* controls, load_pick goes high 40 periods after reset
* reset_n comes straight from rst_n, asserted and released with no clock
Vrst rst_src 0 pwl(0 {rst0*vdd} {release} {rst0*vdd} {release+40p} {vdd})
Rrst rst_src reset_n 1k
Vhr hr_src 0 {hr*vdd}
Rhr hr_src half_rate 1k
Vpick pick_src 0 pwl(0 0 {release+40*per} 0 {release+40*per+40p} {vdd})
Rpick pick_src load_pick 1k

* locked high: the divider counts tap 6, and its clk_in input is held low
Xdut tap6 0 vdd half_rate reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic vdd 0 johnson_divider

* next stages: one retimer gate per phase, sampler inverter, retimer and tap mux on load, logic clock root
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
Cload load 0 10f
Clogic clk_logic 0 20f

* illegal start state, used only by the runs that keep reset_n high
.ic v(xdut.qbd1)={vdd} v(xdut.qbd2)=0 v(xdut.qbd3)={vdd} v(xdut.qbd4)={vdd}
+ v(xdut.qbd5)=0 v(xdut.qbd6)={vdd} v(xdut.qbd7)=0 v(xdut.qbd8)={vdd}

.control
let errors = 0
let clk_logic_mhz = 0
let power_uw = 0
let reset_level = 10
let first_toggle = 0

* runs: full and half rate after a 100 ns reset with tap 6 running, both again from the illegal state
foreach run 1 2 3 4
  let tper = 1562.5e-12
  let nst = 16
  let rst = 0
  let trel = 100e-9
  if $run = 2 or $run = 4
    let tper = 3125e-12
    let nst = 8
  end
  if $run gt 2
    let rst = 1
    let trel = 4e-9
  end
  let hr = nst = 8
  alterparam per = $&tper
  alterparam hr = $&hr
  alterparam rst0 = $&rst
  alterparam release = $&trel
  reset
  let tstep = tper/50
  let tstop = trel + 68*tper
  tran $&tstep $&tstop
  linearize
  let vh = v(vdd)[0]/2

  * reset run: clk_logic must sit high while reset_n is low, then rise 16 (8) periods after release
  if $run lt 3
    let ia = floor(20e-9/tstep)
    let ib = floor((trel - 1e-9)/tstep)
    let low_in_reset = vecmin(v(clk_logic)[ia,ib])
    let swing_in_reset = vecmax(v(clk_logic)[ia,ib]) - low_in_reset
    if low_in_reset lt 0.9*v(vdd)[0] or swing_in_reset gt 0.1*v(vdd)[0]
      let errors = errors + 1
    end
    if low_in_reset lt reset_level
      let reset_level = low_in_reset
    end
    let t_release = -1
    let t_first = -1
    meas tran t_release when v(reset_n)=vh rise=1
    meas tran t_first when v(clk_logic)=vh rise=1 td=$&trel
    if t_release lt 0 or t_first lt 0
      echo "run $run: reset release or first clk_logic rise not found"
      let errors = errors + 1
    else
      let toggle_ns = 1e9*(t_first - t_release)
      echo "run $run: clk_logic low point in reset $&low_in_reset V, first rise $&toggle_ns ns after release"
      if toggle_ns gt first_toggle
        let first_toggle = toggle_ns
      end
    end
  end

  * sample every signal once per reference period, 0.65 T after the bench clock edge
  let nsamp = 66
  let first_edge = floor((trel - 200e-12)/tper)
  if $run gt 2
    let first_edge = 0
  end
  let i0 = (200e-12 + first_edge*tper)/tstep + 32.5
  foreach sig phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic load_pick
    let d = v($sig) gt vh
    let samples = 0*vector(nsamp)
    let k = 0
    while k lt nsamp
      let ik = floor(i0 + 50*k + 0.5)
      let samples[k] = d[ik]
      let k = k + 1
    end
    let s_{$sig} = samples
  end

  * the checks start one 40 MHz cycle after reset or after the illegal start
  let k = 3 + 2*nst
  while k lt nsamp
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $j lt nst
        let pj = s_phase{$j}
        if pj[k] <> s_phase0[k - $j]
          let errors = errors + 1
        end
      end
    end
    if s_phase0[k] = s_phase0[k - nst/2]
      let errors = errors + 1
    end
    let edges = 0
    let m = k - nst
    while m lt k
      if s_phase0[m + 1] <> s_phase0[m]
        let edges = edges + 1
      end
      let m = m + 1
    end
    if edges <> 2
      let errors = errors + 1
    end
    if s_clk_logic[k] <> s_phase0[k]
      let errors = errors + 1
    end
    let want = s_phase0[k - 1] and not s_phase0[k]
    if s_strobe[k] <> want
      let errors = errors + 1
    end
    let want = s_phase0[k - 4] and not s_phase0[k - 5]
    if s_load_pick[k - 1]
      let want = s_phase0[k - 6] and not s_phase0[k - 7]
    end
    if s_load[k] <> want
      let errors = errors + 1
    end
    let k = k + 1
  end

  * divide ratio from the logic clock period
  let t_rise1 = -1
  let t_rise2 = -1
  meas tran t_rise1 when v(clk_logic)=vh rise=3
  meas tran t_rise2 when v(clk_logic)=vh rise=4
  if t_rise1 lt 0 or t_rise2 lt 0
    echo "run $run: clk_logic has fewer than four rising edges"
    let errors = errors + 1
  else
    let ratio = (t_rise2 - t_rise1)/tper
    echo "run $run: clk_logic period $&ratio reference periods"
    if abs(ratio - nst) gt 0.01
      let errors = errors + 1
    end
    if $run = 1
      let clk_logic_mhz = 1e-6/(t_rise2 - t_rise1)
      let ia = floor(t_rise1/tstep)
      let ib = floor(t_rise2/tstep)
      let power_uw = -1e6*v(vdd)[0]*mean(vdd#branch[ia,ib])
    end
  end
end

echo "errors = $&errors"
echo "clk_logic_mhz = $&clk_logic_mhz"
echo "power_uw = $&power_uw"
if first_toggle gt 0
  echo "clk_logic_in_reset_v = $&reset_level"
  echo "first_toggle_ns = $&first_toggle"
end
.endc
.end

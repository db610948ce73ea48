coarse_retimer testbench

* cs and fc are the coarse and fine code, ins the fine path insertion from tap 0 to clk_fine
* a step to cs2, fc2 is set up just after the first clk_logic edge and loaded in state 4 or 6 (pick)
.param per=1562.5p hr=0 cs=0 fc=0 cs2=0 fc2=0 pick=0 ins=250p
.param tfine={200p + per/4 + fc*per/16 + ins}
.param tfine2={200p + per/4 + fc2*per/16 + ins}
.param tcode=28.5n
.param tload={500p + (21 + 2*pick)*per}
.param tfo={tfine - per*floor(tfine/per)}
.param tswitch={tfo + per/2 + per/8 + per*(floor((tload - tfo - per/2)/per) + 1)}

Vdd vdd 0 {vdd}
Vret vdd_ret 0 {vdd}
Vbench vddb 0 {vdd}

* tap 6, bench clock shaped like a tap buffer
Vclk clk_src 0 pulse(0 {vdd} 200p 40p 40p {per/2-40p} {per})
Rclk clk_src clk_r 500
XMb1p clk_b clk_r vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMb1n clk_b clk_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb2p tap6 clk_b vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMb2n tap6 clk_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ctap6 tap6 0 4f

* fine clock, the same shaping so that its edge sits at tap 0 + fine code + insertion
* the fine code steps one fine falling edge into the load window, T/8 late, as the tap mux does
Vfine_old fine_old 0 pulse(0 {vdd} {tfo} 40p 40p {per/2-40p} {per})
Vfine_new fine_new 0 pulse(0 {vdd} {tfine2 - per*floor(tfine2/per)} 40p 40p {per/2-40p} {per})
Bfine fine_src 0 V = v(fine_old)*(1 - u(time - tswitch)) + v(fine_new)*u(time - tswitch)
Rfine fine_src fine_r 500
XMf1p fine_b fine_r vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMf1n fine_b fine_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMf2p clk_fine fine_b vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMf2n clk_fine fine_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cfine clk_fine 0 20f

* controls
Vrst rst_src 0 pwl(0 0 4n 0 4.04n {vdd})
Rrst rst_src reset_n 1k
Vhr half_rate 0 {hr*vdd}
Vpick load_pick 0 {pick*vdd}
Vc0 c0_src 0 pwl(0 {vdd*(cs - 2*floor(cs/2))} {tcode} {vdd*(cs - 2*floor(cs/2))} {tcode + 40p} {vdd*(cs2 - 2*floor(cs2/2))})
Vc1 c1_src 0 pwl(0 {vdd*(floor(cs/2) - 2*floor(cs/4))} {tcode} {vdd*(floor(cs/2) - 2*floor(cs/4))} {tcode + 40p} {vdd*(floor(cs2/2) - 2*floor(cs2/4))})
Vc2 c2_src 0 pwl(0 {vdd*(floor(cs/4) - 2*floor(cs/8))} {tcode} {vdd*(floor(cs/4) - 2*floor(cs/8))} {tcode + 40p} {vdd*(floor(cs2/4) - 2*floor(cs2/8))})
Vc3 c3_src 0 pwl(0 {vdd*floor(cs/8)} {tcode} {vdd*floor(cs/8)} {tcode + 40p} {vdd*floor(cs2/8)})
Vcp cp_src 0 pwl(0 {vdd*floor(fc/8)} {tcode} {vdd*floor(fc/8)} {tcode + 40p} {vdd*floor(fc2/8)})
Rc0 c0_src csel0 1k
Rc1 c1_src csel1 1k
Rc2 c2_src csel2 1k
Rc3 c3_src csel3 1k
Rcp cp_src copy_sel 1k

* locked high: the divider counts tap 6, and its clk_in input is held low
Xdiv tap6 0 vdd half_rate reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic vdd 0 johnson_divider
Xret phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ csel0 csel1 csel2 csel3 copy_sel load clk_fine coarse vdd_ret 0 coarse_retimer

* wires between the blocks, sampler and logic inputs, output driver input
Cw0 phase0 0 2f
Cw1 phase1 0 2f
Cw2 phase2 0 2f
Cw3 phase3 0 2f
Cw4 phase4 0 2f
Cw5 phase5 0 2f
Cw6 phase6 0 2f
Cw7 phase7 0 2f
Cw8 phase8 0 2f
Cw9 phase9 0 2f
Cw10 phase10 0 2f
Cw11 phase11 0 2f
Cw12 phase12 0 2f
Cw13 phase13 0 2f
Cw14 phase14 0 2f
Cw15 phase15 0 2f
Cstrobe strobe 0 4f
Cload load 0 6f
Clogic clk_logic 0 20f
Cout coarse 0 5f

.control
let misplaced = 0
let offset = 0
let spread = 0
let skew = 0
let skew_half = 0
let power_uw = 0

* full rate at coarse 0, 1, 7, 15, half rate at coarse 0, 1, 7, each at fine 0, 7, 8, 15
foreach mode 0 1
  let tper = 1562.5e-12*(1 + $mode)
  let tstep = tper/50
  alterparam per = $&tper
  alterparam hr = $mode
  foreach code 0 1 7 15
    if $mode = 1 and $code = 15
      continue
    end
    foreach fine 0 7 8 15
      alterparam cs = $code
      alterparam fc = $fine
      alterparam cs2 = $code
      alterparam fc2 = $fine
      reset
      tran $&tstep 70n
      let vh = v(vdd)[0]/2

      * first 40 MHz edge after the logic clock edge, counted from there
      meas tran t_ref when v(clk_logic)=vh rise=1
      meas tran t_out when v(coarse)=vh rise=1 from=$&t_ref
      meas tran t_back when v(coarse)=vh fall=1 from=$&t_out
      let late = t_out - t_ref - $code*tper - $fine*tper/16
      let late = late - 25e-9*floor(late/25e-9 + 0.5)
      if $code = 0 and $fine = 0
        let offset = late
        meas tran t_data when v(xret.mxb)=vh fall=1 from=$&t_ref
        meas tran t_edge when v(xret.fck)=vh rise=1 from=$&t_data
        if $mode = 0
          let skew = t_edge - t_data
          let t_end = t_ref + 16*tper
          meas tran i_ret avg i(vret) from=$&t_ref to=$&t_end
          let power_uw = -1e6*v(vdd)[0]*i_ret
        else
          let skew_half = t_edge - t_data
        end
      end
      let error = abs(late - offset)
      if error gt spread
        let spread = error
      end
      if error gt tper/4
        let misplaced = misplaced + 1
      end

      * one edge per 40 MHz cycle, high for half of it
      let width = t_back - t_out
      if abs(width - 12.5e-9) gt tper/4
        let misplaced = misplaced + 1
      end
    end
  end

  * full rate only: code steps across carries, with the load state the logic would pick
  if $mode = 0
    foreach step 1 2 3 4
      if $step = 1
        set steps = ( 3 15 4 0 1 )
      end
      if $step = 2
        set steps = ( 4 0 3 15 1 )
      end
      if $step = 3
        set steps = ( 9 15 10 0 0 )
      end
      if $step = 4
        set steps = ( 11 0 10 15 1 )
      end
      alterparam cs = $steps[1]
      alterparam fc = $steps[2]
      alterparam cs2 = $steps[3]
      alterparam fc2 = $steps[4]
      alterparam pick = $steps[5]
      reset
      tran $&tstep 88n
      let vh = v(vdd)[0]/2
      meas tran t_ref when v(clk_logic)=vh rise=1
      meas tran e1 when v(coarse)=vh rise=1 from=$&t_ref
      meas tran f1 when v(coarse)=vh fall=1 from=$&e1
      meas tran e2 when v(coarse)=vh rise=1 from=$&f1
      meas tran f2 when v(coarse)=vh fall=1 from=$&e2

      * the first edge may take either code, the second must take the new one
      let late_old = e1 - t_ref - $steps[1]*tper - $steps[2]*tper/16 - offset
      let late_old = abs(late_old - 25e-9*floor(late_old/25e-9 + 0.5))
      let late_new = e1 - t_ref - $steps[3]*tper - $steps[4]*tper/16 - offset
      let late_new = abs(late_new - 25e-9*floor(late_new/25e-9 + 0.5))
      if late_old gt tper/4 and late_new gt tper/4
        let misplaced = misplaced + 1
      end
      let late_new = e2 - t_ref - $steps[3]*tper - $steps[4]*tper/16 - offset
      let late_new = abs(late_new - 25e-9*floor(late_new/25e-9 + 0.5))
      if late_new gt tper/4
        let misplaced = misplaced + 1
      end
      if abs(f1 - e1 - 12.5e-9) gt tper/4 or abs(e2 - f1 - 12.5e-9) gt tper/4 or abs(f2 - e2 - 12.5e-9) gt tper/4
        let misplaced = misplaced + 1
      end
    end
    alterparam pick = 0
  end
end

let spread_ps = 1e12*spread
let skew_ps = 1e12*skew
let skew_half_ps = 1e12*skew_half
echo "misplaced = $&misplaced"
echo "spread_ps = $&spread_ps"
echo "skew_ps = $&skew_ps"
echo "skew_half_ps = $&skew_half_ps"
echo "power_uw = $&power_uw"
.endc
.end

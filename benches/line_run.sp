* line bench run, one transient or the bias sweep, ref_buffer with line_bias and dll_line
* vc, per, b0 to b2 and tstop come from the bench, and sweep=1 asks for the bias sweep instead. edge_stop=1 ends
* the run once tap 0's first rising edge has reached tap 8, for runs that trace that edge with the clock held high
* to their end, whose stop time only bounds the slowest line.
.csparam sweep={sweep}
.csparam tstop={tstop}
.csparam edge_stop={edge_stop}
.csparam stop_level={0.8*vdd}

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
Xref clk_in vbn vbp ref_p ref_n vddr 0 ref_buffer
Xbias vctrl vbn vbp ipump vddb 0 line_bias
Xline ref_p ref_n vbn vbp band0 band1 band2
+ tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c tap4a tap4b tap4c
+ tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd 0 dll_line

* pump input, a PMOS diode like the charge pump's, 0.6 to 0.8 V below vdd
XMq ipump ipump vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap loads, two off pass gates for each mux copy and a small inverter for the third copy
.subckt line_bench_load tapa tapb tapc vdd vss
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
set wr_singlescale
set wr_vecnames

* bias current into the pump
if sweep > 0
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
else
  if edge_stop > 0
    stop when v(tap8a) > $&stop_level
  end
  tran 10p $&tstop
  wrdata line_run.dat v(tap0a) v(tap1a) v(tap2a) v(tap3a) v(tap4a) v(tap5a) v(tap6a) v(tap7a) v(tap8a) v(ref_p) v(ref_n) i(vdd) i(vddr) i(vddb) i(vddq)
end
.endc

.end

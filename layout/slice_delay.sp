* slice delay, drawn dll_slice against the schematic line cell

.param vc=1.3 b0=0 b1=0 b2=0 per=6.25n

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vddq vddq 0 {vdd}

* clock, 40 ps edges behind 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {per/2-40p} {per})
rclk clk_src clk_in 200

* controls
vctl vctrl 0 {vc}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}

* The schematic chain takes dll_line's own cells.
.include $ROOT/circuits/dll_line.spice

* tap loads, as in the line bench
.subckt slice_load tapa tapb tapc vdd vss
XMan tapa vss mux_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMap tapa vdd mux_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn tapb vss mux_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp tapb vdd mux_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcn user tapc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcp user tapc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cmux_a mux_a vss 5f
Cmux_b mux_b vss 5f
Cuser user vss 2f
.ends slice_load

* Each chain has its own reference buffer and line bias, so the two can't load each other.

* drawn chain, four slices and an end load
Xref_d clk_in vbn_d vbp_d dp0 dn0 vddr 0 ref_buffer
Xbias_d vctrl vbn_d vbp_d ipump_d vddb 0 line_bias
XMq_d ipump_d ipump_d vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd1 dp0 dn0 dp1 dn1 vbn_d vbp_d band0 band1 band2 d1a d1b d1c vdd 0 dll_slice
Xd2 dp1 dn1 dp2 dn2 vbn_d vbp_d band0 band1 band2 d2a d2b d2c vdd 0 dll_slice
Xd3 dp2 dn2 dp3 dn3 vbn_d vbp_d band0 band1 band2 d3a d3b d3c vdd 0 dll_slice
Xd4 dp3 dn3 dp4 dn4 vbn_d vbp_d band0 band1 band2 d4a d4b d4c vdd 0 dll_slice
Xdend dp4 dn4 vbn_d vbp_d vdd 0 dll_line_end
Xld1 d1a d1b d1c vdd 0 slice_load
Xld2 d2a d2b d2c vdd 0 slice_load
Xld3 d3a d3b d3c vdd 0 slice_load
Xld4 d4a d4b d4c vdd 0 slice_load

* schematic chain, line cells with their estimated wire loads
Xref_s clk_in vbn_s vbp_s sp0 sn0 vddr 0 ref_buffer
Xbias_s vctrl vbn_s vbp_s ipump_s vddb 0 line_bias
XMq_s ipump_s ipump_s vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1 sp0 sn0 sp1 sn1 vbn_s vbp_s band0 band1 band2 vdd 0 dll_line_cell
Xs2 sp1 sn1 sp2 sn2 vbn_s vbp_s band0 band1 band2 vdd 0 dll_line_cell
Xs3 sp2 sn2 sp3 sn3 vbn_s vbp_s band0 band1 band2 vdd 0 dll_line_cell
Xs4 sp3 sn3 sp4 sn4 vbn_s vbp_s band0 band1 band2 vdd 0 dll_line_cell
Xst1 sn1 sp1 s1a s1b s1c vdd 0 dll_line_taps
Xst2 sn2 sp2 s2a s2b s2c vdd 0 dll_line_taps
Xst3 sn3 sp3 s3a s3b s3c vdd 0 dll_line_taps
Xst4 sn4 sp4 s4a s4b s4c vdd 0 dll_line_taps
Xsend sp4 sn4 vbn_s vbp_s vdd 0 dll_line_end
Xls1 s1a s1b s1c vdd 0 slice_load
Xls2 s2a s2b s2c vdd 0 slice_load
Xls3 s3a s3b s3c vdd 0 slice_load
Xls4 s4a s4b s4c vdd 0 slice_load

.save v(d1a) v(d3a) v(s1a) v(s3a)

.control
option noinit
let vsup = @vdd[dc]
let half = vsup/2

* Cells 2 and 3 of each chain are read, from tap 1 to tap 3 on the second clock edge. Cell 1
* sees the reference buffer's edge and cell 4 the end load, and the first edge after the
* operating point runs long.
setplot const
let d = 0
let s = 0
let f = 0
let tp = 0
foreach bands 0 7
  foreach v 1.3 0.9
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    if $bands = 7
      alterparam b0 = 1
      alterparam b1 = 1
      alterparam b2 = 1
    end
    alterparam vc = $v
    reset
    tran 5p 13.5n

    meas tran dr1 when v(d1a)=half rise=2
    let tp = dr1
    meas tran dr3 when v(d3a)=half rise=1 td=$&tp
    meas tran df1 when v(d1a)=half fall=2
    let tp = df1
    meas tran df3 when v(d3a)=half fall=1 td=$&tp
    meas tran sr1 when v(s1a)=half rise=2
    let tp = sr1
    meas tran sr3 when v(s3a)=half rise=1 td=$&tp
    meas tran sf1 when v(s1a)=half fall=2
    let tp = sf1
    meas tran sf3 when v(s3a)=half fall=1 td=$&tp
    let d = ((dr3 - dr1) + (df3 - df1))/4*1e12
    let s = ((sr3 - sr1) + (sf3 - sf1))/4*1e12
    let f = s/d
    setplot const
    set point = "_1v3"
    if $v < 1
      set point = "_0v9"
    end
    set unit = "_ps"
    echo "drawn_b$bands$point$unit = $&d"
    echo "schematic_b$bands$point$unit = $&s"
    echo "factor_b$bands$point = $&f"
  end
end
.endc

.end

* dll_line

.subckt dll_line_cell ip in op on vbn vbp band0 band1 band2 vdd vss

* side p, op = not in
XMhp vhp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ k = 7 against the vbp diode, L = 0.25 for flicker yet 5% faster at ss than 0.3
XMpp op in vhp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, so the head sets the current over most of the window
XMnp op in vfp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet for equal edges
XMfp vfp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ k = 7 against the vbn diode, L as the head

* side n, on = not ip
XMhn vhn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMhp
XMpn on ip vhn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMpp
XMnn on ip vfn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMnp
XMfn vfn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XMfp

* cross-coupled pair
* The pair gets its own head and foot at one eighth of the main current. Unstarved, it would
* overpower the starved inverters at the bottom of the window and stall the line.
XMlh vlh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.25 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ one eighth of XMhp
XMlf vlf vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ one eighth of XMfp
XMlpp op on vlh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the node load low
XMlnp op on vlf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlpn on op vlh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlnn on op vlf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* band capacitors on op
XC0p op s0p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest MIM, 2.6 fF
XC1p op s1p sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ twice the area of XC0p with the kit's edge growth
XC2p op s2p sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ four times XC0p
XMs0p s0p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 kOhm with 2.6 fF is 8 ps
XMs1p s1p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 ps, small off junction
XMs2p s2p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 ps
Cw_op op vss 2f $ estimated wire load

* band capacitors on on
XC0n on s0n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0p
XC1n on s1n sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as XC1p
XC2n on s2n sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as XC2p
XMs0n s0n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs0p
XMs1n s1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs1p
XMs2n s2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMs2p
Cw_on on vss 2f $ estimated wire load

.ends dll_line_cell

.subckt dll_line_taps on op tapa tapb tapc vdd vss

* tap buffers on on, so the taps rise with clk_in
XMpa tapa on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 80 ps edges into a gate input and its wire
XMna tapa on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches the pfet
XMpb tapb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMpa
XMnb tapb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMna
XMpc tapc on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMpa
XMnc tapc on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMna
Cw_tapa tapa vss 3f $ estimated wire load
Cw_tapb tapb vss 3f $ estimated wire load
Cw_tapc tapc vss 3f $ estimated wire load

* dummies on op
XMpd0 dummy0 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as a tap buffer
XMnd0 dummy0 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load as a tap buffer
XMpd1 dummy1 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as a tap buffer
XMnd1 dummy1 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load as a tap buffer
XMpd2 dummy2 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as a tap buffer
XMnd2 dummy2 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load as a tap buffer

.ends dll_line_taps

.subckt dll_line_end ip in vbn vbp vdd vss
XMhp vhp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of a cell input stage
XMpp dummy_p in vhp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of a cell input stage
XMnp dummy_p in vfp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of a cell input stage
XMfp vfp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ copy of a cell input stage
XMhn vhn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of a cell input stage
XMpn dummy_n ip vhn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of a cell input stage
XMnn dummy_n ip vfn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of a cell input stage
XMfn vfn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ copy of a cell input stage
.ends dll_line_end

.subckt dll_line ref_p ref_n vbn vbp band0 band1 band2 tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c tap4a tap4b tap4c tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd vss

* replica cell for tap 0
Xcell0 ref_p ref_n op0 on0 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps0 on0 op0 tap0a tap0b tap0c vdd vss dll_line_taps

* line
Xcell1 op0 on0 op1 on1 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps1 on1 op1 tap1a tap1b tap1c vdd vss dll_line_taps
Xcell2 op1 on1 op2 on2 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps2 on2 op2 tap2a tap2b tap2c vdd vss dll_line_taps
Xcell3 op2 on2 op3 on3 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps3 on3 op3 tap3a tap3b tap3c vdd vss dll_line_taps
Xcell4 op3 on3 op4 on4 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps4 on4 op4 tap4a tap4b tap4c vdd vss dll_line_taps
Xcell5 op4 on4 op5 on5 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps5 on5 op5 tap5a tap5b tap5c vdd vss dll_line_taps
Xcell6 op5 on5 op6 on6 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps6 on6 op6 tap6a tap6b tap6c vdd vss dll_line_taps
Xcell7 op6 on6 op7 on7 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps7 on7 op7 tap7a tap7b tap7c vdd vss dll_line_taps
Xcell8 op7 on7 op8 on8 vbn vbp band0 band1 band2 vdd vss dll_line_cell
Xtaps8 on8 op8 tap8a tap8b tap8c vdd vss dll_line_taps

* end load
* Cell 8 drives no further cell, and without this copy of an input stage it runs about
* 20% faster than the others and puts tap 8 early.
Xend op8 on8 vbn vbp vdd vss dll_line_end

.ends dll_line

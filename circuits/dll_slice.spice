* dll_slice

* One drawn cell of dll_line, that is dll_line_cell and dll_line_taps in one subcircuit, sized as there.
* It has no estimated wire loads, because its extracted netlist carries the wiring.
.subckt dll_slice ip in op on vbn vbp band0 band1 band2 tapa tapb tapc vdd vss

* side p, op = not in
XMhp vhp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as in dll_line_cell
XMpp op in vhp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in dll_line_cell
XMnp op in vfp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in dll_line_cell
XMfp vfp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as in dll_line_cell

* side n, on = not ip
XMhn vhn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as in dll_line_cell
XMpn on ip vhn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in dll_line_cell
XMnn on ip vfn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in dll_line_cell
XMfn vfn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as in dll_line_cell

* cross-coupled pair
XMlh vlh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.25 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as in dll_line_cell
XMlf vlf vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ as in dll_line_cell
XMlpp op on vlh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMlnp op on vlf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMlpn on op vlh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMlnn on op vlf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell

* band capacitors on op
XC0p op s0p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as in dll_line_cell
XC1p op s1p sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as in dll_line_cell
XC2p op s2p sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as in dll_line_cell
XMs0p s0p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMs1p s1p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMs2p s2p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_cell

* band capacitors on on
XC0n on s0n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as in dll_line_cell
XC1n on s1n sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as in dll_line_cell
XC2n on s2n sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as in dll_line_cell
XMs0n s0n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMs1n s1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_cell
XMs2n s2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_cell

* tap buffers on on
XMpa tapa on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_taps
XMna tapa on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_taps
XMpb tapb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_taps
XMnb tapb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_taps
XMpc tapc on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_taps
XMnc tapc on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_taps

* dummies on op
XMpd0 dummy0 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_taps
XMnd0 dummy0 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_taps
XMpd1 dummy1 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_taps
XMnd1 dummy1 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_taps
XMpd2 dummy2 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in dll_line_taps
XMnd2 dummy2 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in dll_line_taps

.ends dll_slice

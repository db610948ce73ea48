* line_bias

.subckt line_bias vctrl vbn vbp ipump vdd vss

* follower current
XRr nr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=150 $ about 1.1 MOhm, 1 uA
XMr nr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, a steady current
XMi x nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with XMr, high impedance at x

* flipped follower, Ib = (vctrl - V0)/R
* XMf runs at the fixed current of XMi, so its Vgs and V0 stay put while XMs supplies the
* current of XR. XMf sits in its own p-well (deep n-well) with the body on its source,
* because body effect would cut the slope to about 0.8/R and the loop gain with it.
XMf x vctrl fs fs sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, V0 near 0.4 V at tt, narrow so that a vctrl step kicks x less
* XMs and its two copies are short so that node x settles fast (0.5 ns at tt). Short devices only
* copy 1:1 at equal Vds, so each has a cascode on casc that holds its drain about 0.4 V below vdd.
XMs drain_s x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low Vt for headroom at 1.71 V, short L for a fast node x
XMks fs casc drain_s vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds XMs at the copies' Vds
XR fs vss vss sky130_fd_pr__res_high_po_0p69 l=50 $ 24 kOhm, sets alpha with the loop filter

* copy to the starving gates
XMcn drain_n x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 with XMs
XMkn vbn casc drain_n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMks
XMdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/7 of the cell foot
XMcp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 with XMdn
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/7 of the cell head

* floor for a stopped line
* Below the window a PMOS pair steers a fixed 20 uA into the vbn diode, so the line keeps passing clk_in
* when vctrl is pulled to the rail, for example by DN held on through a gap in clk_in. Above about 0.5 V
* the pair sends all of it to vss, so the window's V-to-I and the loop gain are left alone.
XRfa vdd casc vss sky130_fd_pr__res_xhigh_po_0p35 l=56 $ about 320 kOhm, divider top
XRfc casc nref vss sky130_fd_pr__res_xhigh_po_0p35 l=24 $ about 140 kOhm, casc at 0.44 vdd
XRfb nref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 115 kOhm, nref at 0.2 vdd
XMft tail nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20:1 with XMr, 140 uA a cell
XMfa vbn vctrl tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the floor into vbn below nref
XMfb vss nref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dumps it inside the window

* copy to the pump
XMcq drain_q x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 with XMs
XMkq pq casc drain_q vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMks
XMdq pq pq vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, low output conductance in XMq
XMq ipump pq vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XMdq, saturated down to 0.3 V

* estimated wire loads
Cw_x x vss 3f $ estimated wire load, gates of three devices
Cw_pq pq vss 1f $ estimated wire load
Cw_tail tail vss 1f $ estimated wire load
Cw_casc casc vss 2f $ estimated wire load, gates of three cascodes
.ends line_bias

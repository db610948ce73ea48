* bias_init
.subckt bias_init init cal_hold vctrl vdd vss

* divider
* 22 equal units: vtop sits 15 units up (0.68 vdd) and vcal 11 units up (vdd/2).
XR1 vdd d1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit, about 7 kOhm
XR2 d1 d2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR3 d2 d3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR4 d3 d4 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR5 d4 d5 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR6 d5 d6 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR7 d6 vtop vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR8 vtop d8 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR9 d8 d9 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR10 d9 d10 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR11 d10 vcal vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR12 vcal d12 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR13 d12 d13 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR14 d13 d14 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR15 d14 d15 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR16 d15 d16 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR17 d16 d17 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR18 d17 d18 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR19 d18 d19 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR20 d19 d20 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR21 d20 d21 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XR22 d21 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit

* control inverters
XMinit_p init_b init vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XMinit_n init_b init vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XMcal_p cal_b cal_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XMcal_n cal_b cal_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size

* switches
* Long channels keep the off leakage into vctrl far below the pump current at 85 C.
XMtop_n vctrl init vtop vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against the 35 kOhm tap
XMtop_p vctrl init_b vtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm against the 35 kOhm tap
XMcal_sn vctrl cal_hold vcal vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against the 40 kOhm tap
XMcal_sp vctrl cal_b vcal vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm against the 40 kOhm tap
* estimated wire loads
Cw_vtop vtop vss 1f $ estimated wire load
Cw_vcal vcal vss 1f $ estimated wire load
.ends bias_init

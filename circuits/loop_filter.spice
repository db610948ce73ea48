* loop_filter
.subckt loop_filter vctrl vss
* four plates of about 112 fF each, 0.45 pF in all
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35 $ 112 fF at 2.07 fF/um2
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35 $ 112 fF at 2.07 fF/um2
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35 $ 112 fF at 2.07 fF/um2
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35 $ 112 fF at 2.07 fF/um2
Cw_vctrl vctrl vss 5f $ estimated wire load
.ends loop_filter

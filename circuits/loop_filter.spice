* loop_filter
.subckt loop_filter vctrl half_rate vss

* fixed part, in use in both modes
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67 $ 121 fF, three give the 640 MHz filter
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67 $ 121 fF
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67 $ 121 fF

* switched part, added at half rate
* The same loop gain per cycle at twice the period needs twice the capacitance, so one pump ratio
* serves both modes. Each plate has its own switch, so no switch carries more than a third of the pump
* current and the series drop stays under a millivolt.
XC4 vctrl half4 sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67 $ as XC1
XC5 vctrl half5 sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67 $ as XC1
XC6 vctrl half6 sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67 $ as XC1
XMs4 half4 half_rate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 200 Ohm, 20 ps with its plate
XMs5 half5 half_rate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMs4
XMs6 half6 half_rate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMs4
Cw_vctrl vctrl vss 5f $ estimated wire load
.ends loop_filter

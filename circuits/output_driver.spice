* output_driver
.subckt output_driver in out vdd vss
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small first stage, light load on fine
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ p/n 2.4 for equal edges
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF load, fanout about 3 per stage
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ p/n 2.4 for equal edges
* estimated wire loads
Cw_mid mid vss 1f $ estimated wire load
.ends output_driver

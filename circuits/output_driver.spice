* output_driver
.subckt output_driver in out vdd vss
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 3 to the second stage
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ p/n 2.4
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ equal rise and fall delay with the first stage
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 50 fF at 640 MHz, p/n 2.5
* estimated wire loads
Cw_mid mid vss 1f $ estimated wire load
.ends output_driver

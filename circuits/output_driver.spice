* output_driver
* Both stages are skewed toward a fast rising output. The taps reach the mux outputs about 45% high at tt
* and ff, and the skew adds about 27 ps to the high time at tt to bring the duty of clk_fine toward 50%.
.subckt output_driver in out vdd vss
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ fast fall of mid
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.68 ps=4.68 $ slower rise of mid, small load on fine
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ slower fall into 50 fF
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=17.18 ps=17.18 $ fast rise into 50 fF, fanout about 3
* estimated wire loads
Cw_mid mid vss 1f $ estimated wire load
.ends output_driver

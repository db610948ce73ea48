* interpolator
.subckt interpolator out_a out_b half_rate fine vdd vss

* input stages
XMn_a mix out_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the mixing current
XMp_a mix out_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the nfet for equal edges
XMn_b mix out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the mixing current
XMp_b mix out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the nfet for equal edges

* mixing node load
XCmix mix vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ sets the 640 MHz edge
XChalf mix half_cap sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ added at 320 MHz
XMn_half half_cap half_rate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop in series with the cap

* restoring inverter
XMn_out fine mix vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output driver
XMp_out fine mix vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p/n 2.4 for equal edges
* estimated wire loads
Cw_mix mix vss 2f $ estimated wire load
.ends interpolator

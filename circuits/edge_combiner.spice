* edge_combiner

* rising-edge detector, pulse_b low from the input's rise until the chain catches up
.subckt edge_combiner_edge in pulse_b vdd vss

* delay chain
* Five stages keep the pulse on until out is at the rail at ff, 85 C and 1.71 V. With three, out
* stopped near 80% of vdd there and the keeper finished the edge slowly, which moved the driver's rise.
XMn_d1 d1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMp_d1 d1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMn_d2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMp_d2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMn_d3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMp_d3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMn_d4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMp_d4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMn_d5 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMp_d5 d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* edge nand
XMn_in pulse_b in stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.42 $ timing input next to the output
XMn_dl stack d5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2.26 $ series pair
XMp_in pulse_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ends the pulse
XMp_dl pulse_b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ends the pulse
* estimated wire loads
Cw_d5 d5 vss 0.5f $ estimated wire load
Cw_pulse_b pulse_b vss 1f $ estimated wire load
.ends edge_combiner_edge

.subckt edge_combiner rise fall out vdd vss

* edge detectors
Xrise rise set_b vdd vss edge_combiner_edge
Xfall fall reset_b vdd vss edge_combiner_edge

* reset polarity
XMn_rst reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulse end only
XMp_rst reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise, it starts the fall of out

* set and reset devices
* Both inputs rise, so the fall of out passes one more stage (the reset inverter) than its rise. We
* make up for it with a strong inverter and nfet rather than a weak XMp_set, because the driver's delay
* follows the slope of out and a slow rise drifts from hot to cold.
XMp_set out set_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about twice XMn_reset for similar edges on out
XMn_reset out reset vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ sets the duty at tt

* keeper
XMn_hold hold out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMp_hold hold out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum at p/n 2
XMn_keep out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds out between pulses
XMp_keep out hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds out between pulses
* estimated wire loads
Cw_reset reset vss 1f $ estimated wire load
Cw_hold hold vss 1f $ estimated wire load
.ends edge_combiner

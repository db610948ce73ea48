* interpolator
.subckt interpolator out_a out_b half_rate fine vdd vss

* input stages
XMn_a mix out_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the mixing current
XMp_a mix out_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the nfet for equal edges
XMn_b mix out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the mixing current
XMp_b mix out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the nfet for equal edges

* mixing node load
* The MIM is kept small so that mix reaches each rail well before the next input edge at ss. A node that
* stops short starts each edge from a level set by the taps' duty, which differs between the line's two
* chains. out_a and out_b ramp for much longer than one tap step, and that overlap gives the midpoint.
XCmix mix vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ settles within 3% of the rails at ss, midpoint error about 13 ps at ff

* half-rate capacitor, switched in by a transmission gate
* At 640 MHz XMn_hold keeps half_cap at vss. When this plate hung from mix on an off switch it floated
* below ground and left a slow memory of earlier edges on clk_fine.
XChalf half_cap vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ equal to XCmix, so the mix ramp keeps its share of the period at 320 MHz, met3 plate (c1) on vss for its larger substrate parasitic
XMn_pass mix half_rate half_cap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ low threshold for 2 kOhm at mid-rail with the pfet (3 kOhm at ss), two fingers with mix on the shared drain
XMp_pass mix half_rate_b half_cap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low threshold at the kit's shortest lvt length, two fingers with mix on the shared drain
XMn_hold half_cap half_rate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only junction leakage
XMn_inv half_rate_b half_rate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static mode signal
XMp_inv half_rate_b half_rate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static mode signal

* restoring inverter
XMn_out fine mix vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output driver
XMp_out fine mix vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p/n 2.4 for equal edges
* estimated wire loads
Cw_mix mix vss 2f $ estimated wire load
Cw_half_cap half_cap vss 1f $ estimated wire load
Cw_half_rate_b half_rate_b vss 1f $ estimated wire load
.ends interpolator

* interpolator
.subckt interpolator out_a out_b vbn vbp band0 band1 band2 fine vdd vss

* input inversion
* fine's rising edge is taken from the slope stages' rising ramps, which the heads set. The falling ramps
* follow the line less well (at ss and -40 C a third shorter than at tt), so only fine's fall uses them.
XMin_an in_a out_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on out_a, 40 to 70 ps edges into the slope stage
XMin_ap in_a out_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMin_bn in_b out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMin_an
XMin_bp in_b out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMin_ap
Cw_in_a in_a vss 1f $ estimated wire load
Cw_in_b in_b vss 1f $ estimated wire load

* slope stage a
XMha head_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ line cell head on vbp, so the ramp follows T/8
XMpa ramp_a in_a head_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the line cell
XMna ramp_a in_a foot_a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the line cell
XMfa foot_a vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ line cell foot on vbn
XC0a ramp_a s0a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band load copied from the line cell
XC1a ramp_a s1a sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as the line cell
XC2a ramp_a s2a sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as the line cell
XMs0a s0a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the line cell
XMs1a s1a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the line cell
XMs2a s2a band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the line cell
XMda_p vdd ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ gate load in place of the line's next cell and tap buffers, so the fixed load matches a line node
XMda_n vss ramp_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMda_p
Cw_ramp_a ramp_a vss 2f $ estimated wire load

* slope stage b
XMhb head_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMha
XMpb ramp_b in_b head_b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMpa
XMnb ramp_b in_b foot_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMna
XMfb foot_b vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XMfa
XC0b ramp_b s0b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0a
XC1b ramp_b s1b sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as XC1a
XC2b ramp_b s2b sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as XC2a
XMs0b s0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs0a
XMs1b s1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs1a
XMs2b s2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMs2a
XMdb_p vdd ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XMda_p
XMdb_n vss ramp_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMda_n
Cw_ramp_b ramp_b vss 2f $ estimated wire load

* mixing node
* The mixing devices are low threshold. With standard devices the h = 1 edge moved by 18 ps between ss at
* 85 C and ss at -40 C (3 ps late to 15 ps early of the midpoint), and none of the p/n ratios we tried (2, 4 and 6) held both.
XMma_n mix ramp_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low threshold, see above
XMma_p mix ramp_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt pfet, 1.67 times the nfet
XMmb_n mix ramp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMma_n
XMmb_p mix ramp_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMma_p
XCmix mix vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest MIM, a little integration on mix
* mix carries a band load too. Without it the slow bands left the h = 1 codes 20 to 23 ps early at ss and
* -40 C (320 MHz, band 6). The two larger plates are 0.8 of the line's, which splits the remaining error
* evenly between ss at 85 C (late) and at -40 C (early).
XC0m mix s0m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest MIM
XC1m mix s1m sky130_fd_pr__cap_mim_m3_1 w=1 l=1.7 $ 0.8 of XC1a
XC2m mix s2m sky130_fd_pr__cap_mim_m3_1 w=1 l=3.5 $ 0.8 of XC2a
XMs0m s0m band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs0a
XMs1m s1m band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs1a
XMs2m s2m band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMs2a
Cw_mix mix vss 2f $ estimated wire load

* output
XMn_out fine mix vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next stage
XMp_out fine mix vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 $ twice the nfet
.ends interpolator

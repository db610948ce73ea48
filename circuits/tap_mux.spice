* tap_mux
.subckt tap_mux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b tap7b tap8b sela0 sela1 sela2 selb0 selb1 selb2 load fine_fb vbn vbp out_a out_b vdd vss

* loading clock, out_a fall through a replica of a line cell
XMrep_head rep_h vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as a line cell head, k = 7
XMrep_p rep out_a rep_h vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide so the head sets the current
XMrep_n rep out_a rep_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, not limiting
XMrep_foot rep_f vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ same as a line cell foot, k = 7
XCrep rep vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ smallest useful MIM, the load timing has no room for more

* same load on out_b
XMdum_head dum_h vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of the replica
XMdum_p dum out_b dum_h vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the replica
XMdum_n dum out_b dum_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the replica
XMdum_foot dum_f vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ copy of the replica
XCdum dum vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ copy of the replica
XMdum_in dum_out dum vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the replica
XMdum_ip dum_out dum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the replica

XMck1_n clk_n rep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the replica edge
XMck1_p clk_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the replica edge
XMck2_n clk clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six flop clocks, about 40 fF
XMck2_p clk clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives six flop clocks, about 40 fF
XMld_n loadb load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMld_p loadb load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static input

* select flops
Xff_a0 sela0 load loadb clk qa0 qba0 vdd vss tap_mux_flop
Xff_a1 sela1 load loadb clk qa1 qba1 vdd vss tap_mux_flop
Xff_a2 sela2 load loadb clk qa2 qba2 vdd vss tap_mux_flop
Xff_b0 selb0 load loadb clk qb0 qbb0 vdd vss tap_mux_flop
Xff_b1 selb1 load loadb clk qb1 qbb1 vdd vss tap_mux_flop
Xff_b2 selb2 load loadb clk qb2 qbb2 vdd vss tap_mux_flop

* one-hot enables after the flops
Xdec_a0 qba2 qba1 qba0 en_a0 enb_a0 vdd vss tap_mux_decode
Xdec_a1 qba2 qba1 qa0 en_a1 enb_a1 vdd vss tap_mux_decode
Xdec_a2 qba2 qa1 qa0 en_a2 enb_a2 vdd vss tap_mux_decode
Xdec_a3 qba2 qa1 qba0 en_a3 enb_a3 vdd vss tap_mux_decode
Xdec_a4 qa2 qa1 qba0 en_a4 enb_a4 vdd vss tap_mux_decode
Xdec_a5 qa2 qa1 qa0 en_a5 enb_a5 vdd vss tap_mux_decode
Xdec_a6 qa2 qba1 qa0 en_a6 enb_a6 vdd vss tap_mux_decode
Xdec_a7 qa2 qba1 qba0 en_a7 enb_a7 vdd vss tap_mux_decode
Xdec_b1 qbb2 qbb1 qb0 en_b1 enb_b1 vdd vss tap_mux_decode
Xdec_b2 qbb2 qb1 qb0 en_b2 enb_b2 vdd vss tap_mux_decode
Xdec_b3 qbb2 qb1 qbb0 en_b3 enb_b3 vdd vss tap_mux_decode
Xdec_b4 qb2 qb1 qbb0 en_b4 enb_b4 vdd vss tap_mux_decode
Xdec_b5 qb2 qb1 qb0 en_b5 enb_b5 vdd vss tap_mux_decode
Xdec_b6 qb2 qbb1 qb0 en_b6 enb_b6 vdd vss tap_mux_decode
Xdec_b7 qb2 qbb1 qbb0 en_b7 enb_b7 vdd vss tap_mux_decode
Xdec_b8 qbb2 qbb1 qbb0 en_b8 enb_b8 vdd vss tap_mux_decode

* mux A, tap 8 on a dummy gate
XMtg_a0n out_a en_a0 tap0a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ low series resistance against the mix input
XMtg_a0p out_a enb_a0 tap0a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for a symmetric pass
XMtg_a1n out_a en_a1 tap1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a1p out_a enb_a1 tap1a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a2n out_a en_a2 tap2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a2p out_a enb_a2 tap2a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a3n out_a en_a3 tap3a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a3p out_a enb_a3 tap3a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a4n out_a en_a4 tap4a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a4p out_a enb_a4 tap4a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a5n out_a en_a5 tap5a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a5p out_a enb_a5 tap5a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a6n out_a en_a6 tap6a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a6p out_a enb_a6 tap6a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a7n out_a en_a7 tap7a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a7p out_a enb_a7 tap7a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a8n out_a vss tap8a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always off, same size as the used gates
XMtg_a8p out_a vdd tap8a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always off, same size as the used gates

* mux B, tap 0 on a dummy gate
XMtg_b0n out_b vss tap0b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always off, same size as the used gates
XMtg_b0p out_b vdd tap0b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always off, same size as the used gates
XMtg_b1n out_b en_b1 tap1b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b1p out_b enb_b1 tap1b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b2n out_b en_b2 tap2b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b2p out_b enb_b2 tap2b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b3n out_b en_b3 tap3b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b3p out_b enb_b3 tap3b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b4n out_b en_b4 tap4b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b4p out_b enb_b4 tap4b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b5n out_b en_b5 tap5b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b5p out_b enb_b5 tap5b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b6n out_b en_b6 tap6b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b6p out_b enb_b6 tap6b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b7n out_b en_b7 tap7b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b7p out_b enb_b7 tap7b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b8n out_b en_b8 tap8b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b8p out_b enb_b8 tap8b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
* estimated wire loads
Cw_clk clk vss 4f $ estimated wire load, six flop clocks
.ends tap_mux

* enabled master-slave flop, captures on the rising clk
.subckt tap_mux_flop d en enb clk q qb vdd vss
XMck_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter keeps the clock skew small
XMck_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter keeps the clock skew small
XMe_n din en d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short setup from load
XMe_p din enb d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short setup from load
XMh_n din enb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold path
XMh_p din en q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold path
XMm_n m1 clkb din vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short setup from load
XMm_p m1 clk din vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short setup from load
XMi1_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave
XMi1_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the slave
XMi2_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMi2_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMmf_n m1 clk m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMmf_p m1 clkb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMs_n s1 clk m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast slave, sets clock to q
XMs_p s1 clkb m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast slave, sets clock to q
XMi3_n q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four decoders and qb
XMi3_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ drives four decoders and qb
XMi4_n qb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four decoders
XMi4_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ drives four decoders
XMsf_n s1 clkb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsf_p s1 clk qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
.ends tap_mux_flop

* nand3 and inverter, both polarities for one transmission gate
.subckt tap_mux_decode a b c en enb vdd vss
XMn_a enb a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMn_b n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMn_c n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMp_a enb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the old gate off as fast as the new one on
XMp_b enb b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Mp_a
XMp_c enb c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Mp_a
XMi_n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one nfet gate
XMi_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one nfet gate
.ends tap_mux_decode

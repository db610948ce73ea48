* pfd
.subckt pfd ref fb fb_early enable up upb dn dnb vdd vss

* input stages
* The flops see their clocks four stages late, which leaves UP's flop time to re-arm when started rises
* only a cell and a few ps ahead of the ref edge (a line just short at enable).
Xref_in ref ref_b vdd vss pfd_inv_small
Xref_d1 ref_b ref_d1 vdd vss pfd_inv_small
Xref_d2 ref_d1 ref_d2 vdd vss pfd_inv_small
Xref_clk ref_d2 ref_clk vdd vss pfd_inv_small
Xfb_in fb fb_b vdd vss pfd_inv_small
Xfb_d1 fb_b fb_d1 vdd vss pfd_inv_small
Xfb_d2 fb_d1 fb_d2 vdd vss pfd_inv_small
Xfb_clk fb_d2 fb_clk vdd vss pfd_inv_small

* flip-flops
Xup_flop ref_clk up_reset up_q vdd vss pfd_flop
Xdn_flop fb_clk dn_reset dn_q vdd vss pfd_flop

* start logic
* fb_early is the line's tap one cell ahead of fb. Once started is set, early_gated is held high, so only
* early_b still switches.
Xearly_in fb_early early_b vdd vss pfd_inv_small
Xearly_gate early_b started_b early_gated vdd vss pfd_nand2_small
Xsync_clk early_gated sync_clk vdd vss pfd_inv_small

* enable synchroniser
* enable is taken on the falling edge of fb_early, half a period away from the rising edges of both fb and
* fb_early, so the start latch and the DN flop always see it alike. Its clock stops low once started is set,
* and the keeper then holds enable_sync.
Xenable_inv enable enable_b vdd vss pfd_inv_small
Xsync_flop sync_clk enable_b enable_sync vdd vss pfd_sync_flop
Xsync_inv enable_sync enable_sync_b vdd vss pfd_inv_small
Xsync_keep enable_sync_b enable_sync vdd vss pfd_keeper

* start latch
* UP stays in reset until the first fb_early edge after enable_sync, so the fb edge one cell later pairs
* with the next ref edge. fb_early sets the latch through one stack, to leave UP's flop time to re-arm.
Xstart fb_early enable_sync started started_b vdd vss pfd_start_latch

* output drivers
Xup_out up_q up upb vdd vss pfd_outpair_up
Xdn_out dn_q dn dnb vdd vss pfd_outpair_dn

* reset path
Xboth up_q dn_q both_b vdd vss pfd_nand2
Xup_rst both_b started up_reset vdd vss pfd_nand2_reset
Xdn_rst both_b enable_sync dn_reset vdd vss pfd_nand2_reset

* estimated wire loads
Cw_ref_clk ref_clk vss 2f $ estimated wire load
Cw_fb_clk fb_clk vss 2f $ estimated wire load
Cw_up_q up_q vss 1f $ estimated wire load
Cw_dn_q dn_q vss 1f $ estimated wire load
Cw_up_reset up_reset vss 1f $ estimated wire load
Cw_dn_reset dn_reset vss 1f $ estimated wire load
Cw_early_b early_b vss 1f $ estimated wire load
Cw_enable_sync enable_sync vss 1f $ estimated wire load
Cw_started started vss 1f $ estimated wire load
Cw_started_b started_b vss 1f $ estimated wire load
.ends pfd

* TSPC flip-flop with D tied high and an active-high asynchronous reset
.subckt pfd_flop clk r q vdd vss

* armed node
XMa1 a1 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast re-arm after reset
XMa2 a clk a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast re-arm after reset
XMa3 a r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only discharges a small node

* evaluate node
XMb1 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls b high after the clock falls
XMb2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls b high on reset
XMb3 b clk b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, clock to q speed
XMb4 b1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, clock to q speed

* output node
XMq1 q b q2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output pair
XMq5 q2 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in reset, so XMq1 and XMq4 never fight
XMq2 q clk q1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds q low after reset
XMq3 q1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds q low after reset
XMq4 q r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no longer fights XMq1
.ends pfd_flop

* TSPC flip-flop for the synchroniser, with a plain pull-up on q for clock to q speed
.subckt pfd_sync_flop clk r q vdd vss
XMa1 a1 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 a clk a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 a r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb3 b clk b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4 b1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq1 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five gates and the keeper on q
XMq2 q clk q1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMq3 q1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMq4 q r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins over XMq1 until b rises
.ends pfd_sync_flop

* set by fb_early while enable_sync is high, cleared while it is low
.subckt pfd_start_latch set enable started started_b vdd vss
XMs1 started_b set s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the keeper's pull-up
XMs2 s1 enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the keeper's pull-up
XMr started_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the keeper's pull-down
XMp started started_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast release of UP's reset
XMn started started_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep started started_b vdd vss pfd_keeper
.ends pfd_start_latch

* complementary outputs with a matched inverting branch
* There is no latch across out and outb. It drew about 40 uW in crowbar current and moved the crossing by
* only a few tens of mV, so the pass gate alone now sets the skew.
.subckt pfd_outpair_dn q out outb vdd vss
XMi1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1 qd vss q vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always-on pass gate matches one inverter delay
XMt2 qd vdd q vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ always-on pass gate matches one inverter delay
XMo1 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump input and 3 fF of wire
XMo2 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pump input and 3 fF of wire
XMo3 outb qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump input and 3 fF of wire
XMo4 outb qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pump input and 3 fF of wire
.ends pfd_outpair_dn

* UP's outputs, as DN's with wider last stages
* The pump's up inputs switch with the opposite edges to its dn inputs. Equal drivers left about 7 ps of net
* UP charge at zero phase error, and these widths take it back to a few ps.
.subckt pfd_outpair_up q out outb vdd vss
XMi1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1 qd vss q vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always-on pass gate matches one inverter delay
XMt2 qd vdd q vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ always-on pass gate matches one inverter delay
XMo1 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pump input and 3 fF of wire
XMo2 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pump input and 3 fF of wire
XMo3 outb qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pump input and 3 fF of wire
XMo4 outb qd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pump input and 3 fF of wire
.ends pfd_outpair_up

.subckt pfd_inv_small in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the tap buffer
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the tap buffer
.ends pfd_inv_small

.subckt pfd_nand2 a b out vdd vss
XMp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn1 out a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
.ends pfd_nand2

.subckt pfd_nand2_small a b out vdd vss
XMp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 out a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_nand2_small

* weak inverter that holds a flop output once its clock has stopped
.subckt pfd_keeper in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the flop and its reset win easily
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the flop and its reset win easily
.ends pfd_keeper

.subckt pfd_nand2_reset a b out vdd vss
XMp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ asserts the reset
XMp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds reset while b is low
XMn1 out a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast release
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast release
.ends pfd_nand2_reset

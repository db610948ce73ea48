* pfd
.subckt pfd ref fb enable up upb dn dnb vdd vss

* input stages
Xref_in ref ref_b vdd vss pfd_inv_small
Xfb_in fb fb_b vdd vss pfd_inv_small

* clock delays
* The flops see their clocks five stages late. This gives the start flop, which is clocked after one
* stage, time to release UP when fb leads ref by only 100 ps at ss.
Xref_d1 ref_b ref_d1 vdd vss pfd_inv_small
Xref_d2 ref_d1 ref_d2 vdd vss pfd_inv_small
Xref_d3 ref_d2 ref_d3 vdd vss pfd_inv_small
Xref_d4 ref_d3 ref_d4 vdd vss pfd_inv_small
Xref_clk ref_d4 ref_clk vdd vss pfd_inv
Xfb_d1 fb_b fb_d1 vdd vss pfd_inv_small
Xfb_d2 fb_d1 fb_d2 vdd vss pfd_inv_small
Xfb_d3 fb_d2 fb_d3 vdd vss pfd_inv_small
Xfb_d4 fb_d3 fb_d4 vdd vss pfd_inv_small
Xfb_clk fb_d4 fb_clk vdd vss pfd_inv

* flip-flops
Xup_flop ref_clk up_reset up_q vdd vss pfd_flop
Xdn_flop fb_clk dn_reset dn_q vdd vss pfd_flop

* enable synchroniser
* enable is taken on the falling edge of fb, half a period away from any rising fb edge, so the start flop
* and the DN flop always see it alike. Taken directly, an enable that rose while an fb edge was inside the
* five-stage clock delay set DN without the start flop and gave a first DN pulse of a whole period.
Xenable_inv enable enable_b vdd vss pfd_inv_small
Xsync_clk_b fb_b sync_clk_b vdd vss pfd_inv_small
Xsync_clk sync_clk_b sync_clk vdd vss pfd_inv_small
Xsync_flop sync_clk enable_b enable_sync vdd vss pfd_flop
Xsync_inv enable_sync enable_sync_b vdd vss pfd_inv_small

* start flop
* UP stays in reset until the first fb edge after enable, so every fb edge pairs with the next ref edge.
Xstart_clk fb_b start_clk vdd vss pfd_inv
Xstart_flop start_clk enable_sync_b started vdd vss pfd_flop

* dummy paths keep ref_b loaded like fb_b
Xdummy_clk ref_b dummy_clk vdd vss pfd_inv
Xdummy_flop dummy_clk vdd dummy_q vdd vss pfd_flop
Xdummy_sync ref_b dummy_sync vdd vss pfd_inv_small

* output drivers
Xup_out up_q up upb vdd vss pfd_outpair
Xdn_out dn_q dn dnb vdd vss pfd_outpair

* reset path
* The delayed copy of both_b only gates assertion, so the reset releases two gates after up_q or dn_q falls.
Xboth up_q dn_q both_b vdd vss pfd_nand2
Xdelay1 both_b delay_1 vdd vss pfd_inv
Xdelay2 delay_1 both_delayed_b vdd vss pfd_inv
Xup_rst both_b both_delayed_b started up_reset vdd vss pfd_oai21
Xdn_rst both_b both_delayed_b enable_sync dn_reset vdd vss pfd_oai21
* estimated wire loads
Cw_ref_clk ref_clk vss 2f $ estimated wire load
Cw_fb_clk fb_clk vss 2f $ estimated wire load
Cw_up_q up_q vss 1f $ estimated wire load
Cw_dn_q dn_q vss 1f $ estimated wire load
Cw_up_reset up_reset vss 1f $ estimated wire load
Cw_dn_reset dn_reset vss 1f $ estimated wire load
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
XMq1 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the output pair
XMq2 q clk q1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds q low after reset
XMq3 q1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds q low after reset
XMq4 q r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins over XMq1 until b rises
.ends pfd_flop

* complementary outputs with a matched inverting branch
.subckt pfd_outpair q out outb vdd vss
XMi1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage of the true path
XMi2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ first stage of the true path
XMt1 qd vss q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate matches one inverter delay
XMt2 qd vdd q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on pass gate matches one inverter delay
XMo1 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pump switches
XMo2 out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pump switches
XMo3 outb qd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pump switches
XMo4 outb qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pump switches
XMx1 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch pulls the crossing to mid-swing
XMx2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch pulls the crossing to mid-swing
XMx3 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch pulls the crossing to mid-swing
XMx4 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch pulls the crossing to mid-swing
.ends pfd_outpair

.subckt pfd_inv_small in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the tap buffer and in the delay chains
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the tap buffer and in the delay chains
.ends pfd_inv_small

.subckt pfd_inv in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flop clock or two reset gates
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flop clock or two reset gates
.ends pfd_inv

.subckt pfd_nand2 a b out vdd vss
XMp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise releases the reset
XMp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise releases the reset
XMn1 out a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
.ends pfd_nand2

* out = not ((a or b) and c)
.subckt pfd_oai21 a b c out vdd vss
XMp1 out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds reset while c is low
XMp2 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair asserts the reset
XMp3 out b p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair asserts the reset
XMn1 out c n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
XMn2 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
XMn3 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
.ends pfd_oai21

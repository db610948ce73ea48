* ref_buffer

.subckt ref_buffer clk_in vbn vbp ref_p ref_n vdd vss

* splitter
XMp1 s1 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on clk_in
XMn1 s1 clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
XMp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMp1
XMn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMn1

* pass gate in the short path
* An always-on pass gate stands in for the extra inverter on the mid_p side, so mid_p and mid_n
* cross within a few ps of each other at every corner. The starved stage then sets the whole lag.
XMtn s1 vdd s1_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtp s1 vss s1_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* drivers of the starved stage
* Keep mid_p and mid_n free of a cross-coupled pair. A pair here ends up in a ratioed fight with
* the drivers, and the skew it leaves swings from -10 ps at ff to +10 ps at ss 85 C.
XMp3 mid_n s1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMp1
XMn3 mid_n s1_pass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMn1
XMp4 mid_p s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMp3
XMn4 mid_p s2 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 10% over XMn3, sets ref_p's rise a few ps earlier for ss -40 C

* starved stage
* A copy of a line cell without band loads, biased from vbn and vbp. In the line the rising output
* crosses vdd/2 well after the falling one (about 20 ps at tt and 45 ps at ss -40 C), and the replica
* cell must see the same lag or the taps alternate. Only a stage starved like the cells follows that
* lag over corners. Inverters give about 1.5 times more lag at ss -40 C than at tt, the line 2.5 to 4.
XMhp head_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as a cell head
XMpp ref_p mid_p head_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as a cell
XMnp ref_p mid_p foot_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as a cell
XMfp foot_p vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as a cell foot
XMhn head_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMhp
XMpn ref_n mid_n head_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMpp
XMnn ref_n mid_n foot_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMnp
XMfn foot_n vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XMfp

* cross-coupled pair, starved like the cells'
XMlh latch_head vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.25 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ one eighth of XMhp
XMlf latch_foot vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ one eighth of XMfp
XMlpp ref_p ref_n latch_head vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlnp ref_p ref_n latch_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlpn ref_n ref_p latch_head vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMlnn ref_n ref_p latch_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

Cw_ref_p ref_p vss 3f $ estimated wire load
Cw_ref_n ref_n vss 3f $ estimated wire load

.ends ref_buffer

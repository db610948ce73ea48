* tap_mux
* Four 8:1 transmission-gate muxes, each into a small restoring stage. A and B take the code's taps and A8
* and B8 the taps four later, for the falling edge. The one-hot enables of A and B sit in flops, with the
* Gray decode ahead of them, and A8 and B8 reuse them.
* The flops load on the falling edge of mux A's restored copy (ld_a), and their clock runs only on the one
* or two edges that follow a load pulse. Mux A's flops and clock gate are faster than mux B's, since only
* mux A's down steps load from the later of their two taps. In half-rate mode a line cell's pull-up holds
* the clock back by about T/8. Reset loads code 0.
.subckt tap_mux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b tap7b tap8b sela0 sela1 sela2 selb0 selb1 selb2 load half_rate reset_n vbn vbp band0 band1 band2 out_a out_b out_a8 out_b8 vdd vss
* vbn is not used inside. Only the rise of sl1 is timed, so the half-rate hold has a line cell's head and no foot.

* loading edge, ld_a falling
XMe1_n ld1 ld_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ early ld1 fall, so en2 settles well before the next loading edge at ss
XMe1_p ld1 ld_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise of ld1 into two clock gates and the latches
XMe2_n ld1b ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch gates and the half-rate hold
XMe2_p ld1b ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch gates and the half-rate hold

* half-rate hold
* In half-rate mode the clock gate also waits for sl1. sl1 rises through a line cell's head on vbp and
* carries the cell's band capacitors, so the hold scales with T/8 in every band. It starts from ld1b and
* not from ld_a, because every gate on ld_a delays the 640 MHz landing at ss. In half-rate mode the head
* draws its pulse on every edge, like a ninth line cell. Gated to the load cycles only, it kicked vbp once
* every eight periods and moved the locked line by about 10 ps on those cycles.
XMhs vhs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as the line head, k = 7 against the vbp diode
XMhr vhr hrb vhs vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wide, so the head alone sets the current
XMs1_p sl1 ld1b vhr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the line's input pfet
XMs1_n sl1 ld1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets sl1 while ld1b is high
Xhrb half_rate hrb vdd vss tap_mux_inv
XMsl_n1 slowb sl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the pfets, so slowb falls early on the slow sl1 ramp
XMsl_n2 slowb hrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static mode input
XMsl_p1 slm hrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XMsl_p2 slowb sl1 slm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XC0s sl1 s0s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as the line cell
XC1s sl1 s1s sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as the line cell
XC2s sl1 s2s sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as the line cell
XMs0s s0s band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the line cell
XMs1s s1s band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the line cell
XMs2s s2s band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the line cell

* load samples half a period old
* The flops need a load of at least 1.5 periods, while the divider's strobe is one period wide and the
* retimer's load rules depend on that width. We sample load twice a period and use only samples that are
* half a period old, one from the last fall of ld_a8 and one from the ld1 rise before it. A strobe edge
* near the loading edge then can neither delay the clock nor cause a missed load.
* The first sample is taken on ld_a8, four taps after ld_a, because it falls about 400 ps before ld1 at ss.
* Taken on ld1's fall, a strobe rising just before it left the enable only ld1's short low time to settle,
* and the clock came about 100 ps late.
Xld8 ld_a8 ld8b vdd vss tap_mux_inv
Xlat_s load ld_a8 ld8b stretch stretchb vdd vss tap_mux_latch
Xlat_r load ld1b ld1 rise_s rise_sb vdd vss tap_mux_latch
Xlat_h rise_s ld1 ld1b held heldb vdd vss tap_mux_latch
Xnor_n enb held stretch vdd vss tap_mux_nor2

* clock gates, enable latched while ld1 is low, one gate for each mux
* ld1 is low for only about 430 ps at ss, and en2 must rise within it. The latch is a strong one and
* gate_enb drives the NOR's pfet next to the output, so the static inputs keep the stack charged.
Xlat_e enb ld1b ld1 gate_enb gate_en vdd vss tap_mux_latch_fast
Xen2 en2 rst slowb gate_enb vdd vss tap_mux_nor3
XMga_n1 gclka ld1 ga1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt, mux A's down steps land late at ss
XMga_n2 ga1 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt, two in series
XMga_p1 gclka ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rising clock has no deadline and ld1 is lighter
XMga_p2 gclka en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rising clock has no deadline
XMgb_n1 gclkb ld1 gb1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, mux B's steps have half a period
XMgb_n2 gb1 en2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series
XMgb_p1 gclkb ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as Mga_p1
XMgb_p2 gclkb en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Mga_p2

* Gray decode ahead of the flops, low on the chosen tap
Xia0 sela0 nsa0 vdd vss tap_mux_inv
Xia1 sela1 nsa1 vdd vss tap_mux_inv
Xia2 sela2 nsa2 vdd vss tap_mux_inv
Xib0 selb0 nsb0 vdd vss tap_mux_inv
Xib1 selb1 nsb1 vdd vss tap_mux_inv
Xib2 selb2 nsb2 vdd vss tap_mux_inv
Xda0 nsa2 nsa1 nsa0 dsa0 vdd vss tap_mux_nand3
Xda1 nsa2 nsa1 sela0 dsa1 vdd vss tap_mux_nand3
Xda2 nsa2 sela1 sela0 dsa2 vdd vss tap_mux_nand3
Xda3 nsa2 sela1 nsa0 dsa3 vdd vss tap_mux_nand3
Xda4 sela2 sela1 nsa0 dsa4 vdd vss tap_mux_nand3
Xda5 sela2 sela1 sela0 dsa5 vdd vss tap_mux_nand3
Xda6 sela2 nsa1 sela0 dsa6 vdd vss tap_mux_nand3
Xda7 sela2 nsa1 nsa0 dsa7 vdd vss tap_mux_nand3
Xdb1 nsb2 nsb1 selb0 dsb1 vdd vss tap_mux_nand3
Xdb2 nsb2 selb1 selb0 dsb2 vdd vss tap_mux_nand3
Xdb3 nsb2 selb1 nsb0 dsb3 vdd vss tap_mux_nand3
Xdb4 selb2 selb1 nsb0 dsb4 vdd vss tap_mux_nand3
Xdb5 selb2 selb1 selb0 dsb5 vdd vss tap_mux_nand3
Xdb6 selb2 nsb1 selb0 dsb6 vdd vss tap_mux_nand3
Xdb7 selb2 nsb1 nsb0 dsb7 vdd vss tap_mux_nand3
Xdb8 nsb2 nsb1 nsb0 dsb8 vdd vss tap_mux_nand3

* enable flops, pa/pb to the pfet gates and na/nb to the nfet gates
* Reset puts code 0 in (taps 0 and 8), as the logic does, so that exactly one gate of each mux is on
* and mux A can clock the first load. The flops could power up with no gate of mux A on. Reset also
* holds gclkb high, so the open slave does not fight the reset devices.
Xrst reset_n rst vdd vss tap_mux_inv
Xfa0 dsa0 gclka rst reset_n pa0 na0 vdd vss tap_mux_flop_on_fast
Xfa1 dsa1 gclka rst reset_n pa1 na1 vdd vss tap_mux_flop_fast
Xfa2 dsa2 gclka rst reset_n pa2 na2 vdd vss tap_mux_flop_fast
Xfa3 dsa3 gclka rst reset_n pa3 na3 vdd vss tap_mux_flop_fast
Xfa4 dsa4 gclka rst reset_n pa4 na4 vdd vss tap_mux_flop_fast
Xfa5 dsa5 gclka rst reset_n pa5 na5 vdd vss tap_mux_flop_fast
Xfa6 dsa6 gclka rst reset_n pa6 na6 vdd vss tap_mux_flop_fast
Xfa7 dsa7 gclka rst reset_n pa7 na7 vdd vss tap_mux_flop_fast
Xfb1 dsb1 gclkb rst reset_n pb1 nb1 vdd vss tap_mux_flop
Xfb2 dsb2 gclkb rst reset_n pb2 nb2 vdd vss tap_mux_flop
Xfb3 dsb3 gclkb rst reset_n pb3 nb3 vdd vss tap_mux_flop
Xfb4 dsb4 gclkb rst reset_n pb4 nb4 vdd vss tap_mux_flop
Xfb5 dsb5 gclkb rst reset_n pb5 nb5 vdd vss tap_mux_flop
Xfb6 dsb6 gclkb rst reset_n pb6 nb6 vdd vss tap_mux_flop
Xfb7 dsb7 gclkb rst reset_n pb7 nb7 vdd vss tap_mux_flop
Xfb8 dsb8 gclkb rst reset_n pb8 nb8 vdd vss tap_mux_flop_on

* mux A, tap 8 on a dummy gate
XMtg_a0n mux_a na0 tap0a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ wider gates slow the line through the tap buffer
XMtg_a0p mux_a pa0 tap0a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for a symmetric pass
XMtg_a1n mux_a na1 tap1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a1p mux_a pa1 tap1a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a2n mux_a na2 tap2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a2p mux_a pa2 tap2a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a3n mux_a na3 tap3a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a3p mux_a pa3 tap3a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a4n mux_a na4 tap4a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a4p mux_a pa4 tap4a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a5n mux_a na5 tap5a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a5p mux_a pa5 tap5a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a6n mux_a na6 tap6a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a6p mux_a pa6 tap6a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a7n mux_a na7 tap7a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_a7p mux_a pa7 tap7a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_a8n mux_a vss tap8a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always off, same size as the used gates
XMtg_a8p mux_a vdd tap8a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always off, same size as the used gates

* mux B, tap 0 on a dummy gate
XMtg_b0n mux_b vss tap0b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always off, same size as the used gates
XMtg_b0p mux_b vdd tap0b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always off, same size as the used gates
XMtg_b1n mux_b nb1 tap1b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b1p mux_b pb1 tap1b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b2n mux_b nb2 tap2b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b2p mux_b pb2 tap2b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b3n mux_b nb3 tap3b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b3p mux_b pb3 tap3b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b4n mux_b nb4 tap4b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b4p mux_b pb4 tap4b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b5n mux_b nb5 tap5b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b5p mux_b pb5 tap5b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b6n mux_b nb6 tap6b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b6p mux_b pb6 tap6b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b7n mux_b nb7 tap7b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b7p mux_b pb7 tap7b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_b8n mux_b nb8 tap8b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_b8p mux_b pb8 tap8b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p

* mux A8, four taps after mux A on the same copies
* c + 8 = 2(k + 4) + h, so A8's gate on tap j takes A's enable for tap j - 4, wrapped into 0 to 7, and
* B8's gate on tap j takes B's enable for tap j - 4, wrapped into 1 to 8. A and B change select while
* both their candidate taps are low, and then the taps four later are both high.
XMtg_c0n mux_a8 na4 tap0a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c0p mux_a8 pa4 tap0a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c1n mux_a8 na5 tap1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c1p mux_a8 pa5 tap1a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c2n mux_a8 na6 tap2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c2p mux_a8 pa6 tap2a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c3n mux_a8 na7 tap3a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c3p mux_a8 pa7 tap3a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c4n mux_a8 na0 tap4a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c4p mux_a8 pa0 tap4a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c5n mux_a8 na1 tap5a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c5p mux_a8 pa1 tap5a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c6n mux_a8 na2 tap6a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c6p mux_a8 pa2 tap6a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c7n mux_a8 na3 tap7a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_c7p mux_a8 pa3 tap7a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_c8n mux_a8 vss tap8a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always off, so tap 8a carries two gates like the others
XMtg_c8p mux_a8 vdd tap8a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always off

* mux B8
XMtg_d0n mux_b8 vss tap0b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always off, so tap 0b carries two gates like the others
XMtg_d0p mux_b8 vdd tap0b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always off
XMtg_d1n mux_b8 nb5 tap1b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d1p mux_b8 pb5 tap1b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d2n mux_b8 nb6 tap2b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d2p mux_b8 pb6 tap2b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d3n mux_b8 nb7 tap3b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d3p mux_b8 pb7 tap3b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d4n mux_b8 nb8 tap4b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d4p mux_b8 pb8 tap4b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d5n mux_b8 nb1 tap5b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d5p mux_b8 pb1 tap5b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d6n mux_b8 nb2 tap6b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d6p mux_b8 pb2 tap6b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d7n mux_b8 nb3 tap7b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d7p mux_b8 pb3 tap7b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p
XMtg_d8n mux_b8 nb4 tap8b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Mtg_a0n
XMtg_d8p mux_b8 pb4 tap8b vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Mtg_a0p

* restoring stages
* Only ld_a drives the loading path. The other three ld branches stay unloaded, since they are there only
* to give every mid the same gates, and a copy of the loading path's first stage on each cost about 0.1 mW.
Xra mux_a out_a ld_a vdd vss tap_mux_restore
Xrb mux_b out_b ld_b vdd vss tap_mux_restore
Xra8 mux_a8 out_a8 ld_a8 vdd vss tap_mux_restore
Xrb8 mux_b8 out_b8 ld_b8 vdd vss tap_mux_restore

* estimated wire loads
Cw_ld1 ld1 vss 2f $ estimated wire load, clock gate and latches
Cw_sl1 sl1 vss 1f $ estimated wire load
Cw_gclka gclka vss 4f $ estimated wire load, eight flop clocks
Cw_gclkb gclkb vss 4f $ estimated wire load, eight flop clocks
Cw_rst rst vss 4f $ estimated wire load
Cw_mux_a mux_a vss 1f $ estimated wire load, pass gates beside the restoring stage
Cw_mux_b mux_b vss 1f $ estimated wire load, pass gates beside the restoring stage
Cw_mux_a8 mux_a8 vss 1f $ estimated wire load, pass gates beside the restoring stage
Cw_mux_b8 mux_b8 vss 1f $ estimated wire load, pass gates beside the restoring stage
.ends tap_mux

* master-slave flop, loads as ckb falls, both outputs one gate after the slave, reset with the gate off
.subckt tap_mux_flop d ckb rst rstb q qb vdd vss
XMck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter keeps the clock skew small
XMck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter keeps the clock skew small
XMm_n m1 ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMm_p m1 ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMi1_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives one slave gate
XMi1_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ drives one slave gate
XMi2_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ keeper and the other slave gate
XMi2_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ keeper and the other slave gate
XMmf_n m1 ck m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMmf_p m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMs_n s1 ck m2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fast slave, sets clock to q
XMs_p s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ smaller than Ms_n, lighter clock load
XMsb_n s1b ck m3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ second slave, so qb does not wait for q
XMsb_p s1b ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ smaller than Msb_n, lighter clock load
XMi3_n q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two pfet gates (a mux and its falling-edge copy) and a keeper
XMi3_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pfet gates and a keeper
XMi4_n qb s1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two nfet gates and a keeper
XMi4_p qb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two nfet gates and a keeper
XMsf_n s1 ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsf_p s1 ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_n s1b ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_p s1b ck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMr_n s1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
XMr_p s1b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
.ends tap_mux_flop

* as tap_mux_flop, reset with the gate on
.subckt tap_mux_flop_on d ckb rst rstb q qb vdd vss
XMck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter keeps the clock skew small
XMck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter keeps the clock skew small
XMm_n m1 ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMm_p m1 ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMi1_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives one slave gate
XMi1_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ drives one slave gate
XMi2_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ keeper and the other slave gate
XMi2_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ keeper and the other slave gate
XMmf_n m1 ck m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMmf_p m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMs_n s1 ck m2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fast slave, sets clock to q
XMs_p s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ smaller than Ms_n, lighter clock load
XMsb_n s1b ck m3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ second slave, so qb does not wait for q
XMsb_p s1b ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ smaller than Msb_n, lighter clock load
XMi3_n q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two pfet gates (a mux and its falling-edge copy) and a keeper
XMi3_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pfet gates and a keeper
XMi4_n qb s1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two nfet gates and a keeper
XMi4_p qb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two nfet gates and a keeper
XMsf_n s1 ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsf_p s1 ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_n s1b ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_p s1b ck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMr_n s1b rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
XMr_p s1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
.ends tap_mux_flop_on

* as tap_mux_flop, faster, for mux A
.subckt tap_mux_flop_fast d ckb rst rstb q qb vdd vss
XMck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the slow flop's, the slave nfets wait for ck
XMck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the slow flop's, the slave nfets wait for ck
XMm_n m1 ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMm_p m1 ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMi1_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives one slave gate
XMi1_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ drives one slave gate
XMi2_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ keeper and the other slave gate
XMi2_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ keeper and the other slave gate
XMmf_n m1 ck m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMmf_p m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMs_n s1 ck m2 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, sets clock to q
XMs_p s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as Ms_n, s1 rises no later than it falls
XMsb_n s1b ck m3 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, second slave, so qb does not wait for q
XMsb_p s1b ckb m3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as Msb_n
XMi3_n q s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the pass-gate pfets turn on as q falls
XMi3_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pfet gates and a keeper
XMi4_n qb s1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the old tap's nfets turn off as qb falls
XMi4_p qb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two nfet gates and a keeper
XMsf_n s1 ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsf_p s1 ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_n s1b ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_p s1b ck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMr_n s1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
XMr_p s1b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
.ends tap_mux_flop_fast

* as tap_mux_flop_on, faster, for mux A
.subckt tap_mux_flop_on_fast d ckb rst rstb q qb vdd vss
XMck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the slow flop's, the slave nfets wait for ck
XMck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the slow flop's, the slave nfets wait for ck
XMm_n m1 ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMm_p m1 ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles long before the load
XMi1_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives one slave gate
XMi1_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ drives one slave gate
XMi2_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ keeper and the other slave gate
XMi2_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ keeper and the other slave gate
XMmf_n m1 ck m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMmf_p m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMs_n s1 ck m2 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, sets clock to q
XMs_p s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as Ms_n, s1 rises no later than it falls
XMsb_n s1b ck m3 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, second slave, so qb does not wait for q
XMsb_p s1b ckb m3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as Msb_n
XMi3_n q s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the pass-gate pfets turn on as q falls
XMi3_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pfet gates and a keeper
XMi4_n qb s1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the old tap's nfets turn off as qb falls
XMi4_p qb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two nfet gates and a keeper
XMsf_n s1 ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsf_p s1 ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_n s1b ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMsbf_p s1b ck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMr_n s1b rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
XMr_p s1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keepers, reset only
.ends tap_mux_flop_on_fast

* static latch, open while g is high (gb low)
.subckt tap_mux_latch d g gb q qb vdd vss
XMt_n x g d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the clock
XMt_p x gb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the clock
XMi1_n qb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate
XMi1_p qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one gate
XMi2_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and one gate
XMi2_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeper and one gate
XMk_n x gb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMk_p x g q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
.ends tap_mux_latch

.subckt tap_mux_nor3 y a b c vdd vss
XMp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, en2 must be up before ld1 rises at ss
XMp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XMp3 y c m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate
XMn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate
.ends tap_mux_nor3

.subckt tap_mux_nor2 y a b vdd vss
XMp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XMp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one latch input
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one latch input
.ends tap_mux_nor2

.subckt tap_mux_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
.ends tap_mux_inv

* nand3 of the select bits, low on the chosen tap
.subckt tap_mux_nand3 a b c y vdd vss
XMn_a y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMn_b n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMn_c n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMp_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMp_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMp_c y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
.ends tap_mux_nand3

* restoring stage
* The loading branch (ld) and the output (out) hang on mid side by side. mid and ld are skewed for an
* early fall of ld, and out is skewed back the other way, so out keeps the tap's duty within a few percent.
* The same skew keeps ld1 low for only about 430 ps at ss, and en2 must settle in that time.
.subckt tap_mux_restore in out ld vdd vss
XMi_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the only gate on the pass-gate node with Mi_p
XMi_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ threshold high, mid rises early on the falling tap
XMl_n ld mid vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, fast fall into the loading path's 8.5 um of gate
XMl_p ld mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the rise has half a period
XMo_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against Mo_p, undoes mid's skew
XMo_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ interpolator input and wire
Cw_mid mid vss 1f $ estimated wire load
Cw_ld ld vss 1f $ estimated wire load
.ends tap_mux_restore

* as tap_mux_latch, skewed for a fast enable (d falling)
.subckt tap_mux_latch_fast d g gb q qb vdd vss
XMt_n x g d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the falling enable
XMt_p x gb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the clock
XMi1_n qb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, qb falls only on a disable
XMi1_p qb x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise of qb
XMi2_n q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast fall into the NOR's 3 um pfet
XMi2_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the disable has half a period
XMk_n x gb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
XMk_p x g q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
.ends tap_mux_latch_fast

* Line and interpolator bench: the fine path of maadll_core with vctrl held, in short runs side by side

* one supply for every block
vsupply supply 0 {vdd}

* reference from the chip PLL, 40 ps edges through 100 Ohm
vclk clk_source 0 pulse(0 {vdd} {t_first} 40p 40p {period/2-40p} {period})
rclk clk_source clk_in 100
cclk clk_in 0 5f $ estimated wire load

* vctrl held by the bench
* The pump stays off (enable low), so this source sets vctrl. In the band search (cal = 1) it copies
* bias_init's own vcal node, since vctrl draws no DC current. cal_hold stays low, because with cal_hold
* high the operating point search fails on bias_init's divider and leaves vctrl near -0.85 V.
bhold hold_source 0 v=v(xinit.vcal)*{cal}+{vhold*(1-cal)}
rhold hold_source vctrl 1k

* static levels through 1 kOhm
vband0 band0_source 0 {vdd*bit0}
vband1 band1_source 0 {vdd*bit1}
vband2 band2_source 0 {vdd*bit2}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
vhalf half_source 0 {vdd*half}
rhalf half_source half_rate 1k
vhigh_levels high_levels 0 {vdd}

* reset released before the first clk_in edge, so every run starts from the state the product's reset gives:
* the muxes on code 0, and the divider's first load with its fourth tap 6 edge
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
rreset reset_source reset_n 1k
vlow_levels low_levels 0 0
rinit low_levels init 1k
rcal low_levels cal_hold 1k
rpick low_levels load_pick 1k

* The divider counts by 8 in both modes, so that a load comes every 8 periods and a step run stays short.
* Its load is one registered state of tap 6 either way, so the load's width and timing do not change.
rdivhalf high_levels div_half 1k

* Gray selects from the bench's walk generator, each through 1 kOhm
.include fine_selects.inc
rsela0 sela0_source sela0 1k
rsela1 sela1_source sela1 1k
rsela2 sela2_source sela2 1k
rselb0 selb0_source selb0 1k
rselb1 selb1_source selb1 1k
rselb2 selb2_source selb2 1k

* output and logic loads
cfine clk_fine 0 50f
clogic clk_logic 0 10f

* reference and line
xref clk_in vbn vbp ref_p ref_n supply 0 ref_buffer
xline ref_p ref_n vbn vbp band0 band1 band2 tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c
+ tap4a tap4b tap4c tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c supply 0 dll_line
xbias vctrl vbn vbp ipump supply 0 line_bias

* loop blocks
* The PFD's and the sampler's inputs hang on the line's c tap copies, which the fine path does not read,
* and with enable low nothing else of theirs moves. Their first gates stand in for them, each with the
* gates or the load that follows it in its block, as the retimer's do below. Taken whole they hold 451 of
* the deck's devices; with these gates and the band plates below, clk_fine's edges stay within 0.8 ps of
* the whole deck's and the taps' within 0.5 ps (note "Line and interpolator bench: where a run's time went").
* The lock runs hold the whole PFD, enabled, instead (at the end of the instances). The pump's
* output goes through an ammeter, so those runs read its net charge per cycle.
* sampler: its ten input inverters, each with about the 2 fF of flop inputs and wire that follow it, and
* tap 0's copy with the driver that follows it
xsin0 tap0c sin0_n supply 0 phase_sampler_input
csin0 sin0_n 0 2f
xsin1 tap1c sin1_n supply 0 phase_sampler_input
csin1 sin1_n 0 2f
xsin2 tap2c sin2_n supply 0 phase_sampler_input
csin2 sin2_n 0 2f
xsin3 tap3c sin3_n supply 0 phase_sampler_input
csin3 sin3_n 0 2f
xsin4 tap4c sin4_n supply 0 phase_sampler_input
csin4 sin4_n 0 2f
xsin5 tap5c sin5_n supply 0 phase_sampler_input
csin5 sin5_n 0 2f
xsin6 tap6c sin6_n supply 0 phase_sampler_input
csin6 sin6_n 0 2f
xsin7 tap7c sin7_n supply 0 phase_sampler_input
csin7 sin7_n 0 2f
xsin8 tap8c sin8_n supply 0 phase_sampler_input
csin8 sin8_n 0 2f
xsin_strobe strobe sin_strobe_n supply 0 phase_sampler_input
csin_strobe sin_strobe_n 0 2f
xsin0_copy sin0_n sin0_p supply 0 phase_sampler_driver
csin0_p sin0_p 0 4f
xpump up upb dn dnb ipump pump_out supply 0 charge_pump
vpump_sense pump_out vctrl 0
xfilter vctrl half_rate 0 loop_filter
xinit init cal_hold vctrl supply 0 bias_init

* fine path
xmux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b tap7b tap8b
+ sela0 sela1 sela2 selb0 selb1 selb2 load half_rate reset_n vbn vbp band0 band1 band2 out_a out_b out_a8 out_b8 supply 0
+ tap_mux
xinterp out_a out_b vbn vbp band0 band1 band2 fine_rise supply 0 interpolator
xinterp8 out_a8 out_b8 vbn vbp band0 band1 band2 fine_fall supply 0 interpolator
xcombiner fine_rise fine_fall fine supply 0 edge_combiner
xdrvfine fine clk_fine supply 0 output_driver

* divider and the coarse retimer's inputs
* The walk runs stand for lock, where the divider counts tap 6, so locked is held high. The search runs read
* only the taps.
rlocked high_levels locked 1k
xdiv tap6c clk_in locked div_half reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9
+ phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic supply 0 johnson_divider
* The retimer's own nodes do not reach the fine path, so only its input gates are here, as in
* coarse_retimer: the first gate of its clock chain (with the second as its load) on fine, its load gate
* (with the enable NOR) on load, and the phase mux's 16 gates on the divider's phases, phase 0's on as with
* csel at 0. The whole retimer has 360 devices and triples the deck's parse time.
xret_ck1 fine ret_fd1 supply 0 cr_inv wn=0.42 wp=0.84
xret_ck2 ret_fd1 ret_fd2 supply 0 cr_inv wn=0.42 wp=0.84
xret_lb load ret_loadb supply 0 cr_inv wn=0.42 wp=0.84
xret_en ret_loadb low_levels ret_en0 supply 0 cr_nor2
xret_mx0 phase0 ret_mx high_levels low_levels supply 0 cr_tg
xret_mx1 phase1 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx2 phase2 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx3 phase3 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx4 phase4 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx5 phase5 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx6 phase6 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx7 phase7 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx8 phase8 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx9 phase9 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx10 phase10 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx11 phase11 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx12 phase12 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx13 phase13 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx14 phase14 ret_mx low_levels high_levels supply 0 cr_tg
xret_mx15 phase15 ret_mx low_levels high_levels supply 0 cr_tg
cw_ret_mx ret_mx 0 5f

* estimated wire loads between blocks, as in the core
cw_ref_p ref_p 0 2f
cw_ref_n ref_n 0 2f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 5f
cw_tap0a tap0a 0 3f
cw_tap0b tap0b 0 3f
cw_tap1a tap1a 0 3f
cw_tap1b tap1b 0 3f
cw_tap2a tap2a 0 3f
cw_tap2b tap2b 0 3f
cw_tap3a tap3a 0 3f
cw_tap3b tap3b 0 3f
cw_tap4a tap4a 0 3f
cw_tap4b tap4b 0 3f
cw_tap5a tap5a 0 3f
cw_tap5b tap5b 0 3f
cw_tap6a tap6a 0 3f
cw_tap6b tap6b 0 3f
cw_tap7a tap7a 0 3f
cw_tap7b tap7b 0 3f
cw_tap8a tap8a 0 3f
cw_tap8b tap8b 0 3f
cw_tap0c tap0c 0 6f
cw_tap1c tap1c 0 4f
cw_tap2c tap2c 0 4f
cw_tap3c tap3c 0 4f
cw_tap4c tap4c 0 4f
cw_tap5c tap5c 0 4f
cw_tap6c tap6c 0 6f
cw_tap7c tap7c 0 4f
cw_tap8c tap8c 0 6f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_out_a out_a 0 3f
cw_out_b out_b 0 3f
cw_out_a8 out_a8 0 3f
cw_out_b8 out_b8 0 3f
cw_fine_rise fine_rise 0 3f
cw_fine_fall fine_fall 0 3f
cw_fine fine 0 3f
cw_strobe strobe 0 3f
cw_load load 0 3f
cw_phase0 phase0 0 3f
cw_phase1 phase1 0 3f
cw_phase2 phase2 0 3f
cw_phase3 phase3 0 3f
cw_phase4 phase4 0 3f
cw_phase5 phase5 0 3f
cw_phase6 phase6 0 3f
cw_phase7 phase7 0 3f
cw_phase8 phase8 0 3f
cw_phase9 phase9 0 3f
cw_phase10 phase10 0 3f
cw_phase11 phase11 0 3f
cw_phase12 phase12 0 3f
cw_phase13 phase13 0 3f
cw_phase14 phase14 0 3f
cw_phase15 phase15 0 3f

* PFD, cut to its input gates (fine_pfd_gates.inc) or whole and enabled (fine_pfd_whole.inc)
* The bench writes one of the two as fine_pfd.inc. Both sit after every other device, so a mismatch sample
* draws the same values for the rest of the deck in the lock runs as in the walk.
.include fine_pfd.inc

* bias_init's divider is held at its own ratios through the operating point and let go at the start.
* Without this the operating point search can stop on the divider's body model (out of range for ^ in
* xr22) or leave its taps tens of volts off. The divider carries only 1 fF wire loads, so its taps reach a
* sample's own ratios at once.
.ic v(xinit.d1)={vdd*21/22} v(xinit.d2)={vdd*20/22} v(xinit.d3)={vdd*19/22} v(xinit.d4)={vdd*18/22} v(xinit.d5)={vdd*17/22} v(xinit.d6)={vdd*16/22} v(xinit.vtop)={vdd*15/22}
+ v(xinit.d8)={vdd*14/22} v(xinit.d9)={vdd*13/22} v(xinit.d10)={vdd*12/22} v(xinit.vcal)={vdd*11/22} v(xinit.d12)={vdd*10/22} v(xinit.d13)={vdd*9/22} v(xinit.d14)={vdd*8/22}
+ v(xinit.d15)={vdd*7/22} v(xinit.d16)={vdd*6/22} v(xinit.d17)={vdd*5/22} v(xinit.d18)={vdd*4/22} v(xinit.d19)={vdd*3/22} v(xinit.d20)={vdd*2/22} v(xinit.d21)={vdd*1/22}

* The bottom plates of the line's band capacitors float on their off switches in the bands not chosen,
* so the operating point alone does not fix them: one search path left them at 0 V and another at 1.69 V,
* where the capacitors barely load the line and every tap came up to 12 ps early. They are held at 0 V,
* where the whole deck's search left them. That suits a plate whose cell output is low at the operating
* point. A plate whose output is high is pushed about 0.7 V below ground at the first fall and is still
* creeping up after 15 ns, where power-up would have left it near 1.6 V; the right start is open (note
* "Line and interpolator bench: the band plates in the operating point").
.ic v(xline.xcell0.s0p)=0 v(xline.xcell0.s0n)=0 v(xline.xcell0.s1p)=0 v(xline.xcell0.s1n)=0 v(xline.xcell0.s2p)=0 v(xline.xcell0.s2n)=0
+ v(xline.xcell1.s0p)=0 v(xline.xcell1.s0n)=0 v(xline.xcell1.s1p)=0 v(xline.xcell1.s1n)=0 v(xline.xcell1.s2p)=0 v(xline.xcell1.s2n)=0
+ v(xline.xcell2.s0p)=0 v(xline.xcell2.s0n)=0 v(xline.xcell2.s1p)=0 v(xline.xcell2.s1n)=0 v(xline.xcell2.s2p)=0 v(xline.xcell2.s2n)=0
+ v(xline.xcell3.s0p)=0 v(xline.xcell3.s0n)=0 v(xline.xcell3.s1p)=0 v(xline.xcell3.s1n)=0 v(xline.xcell3.s2p)=0 v(xline.xcell3.s2n)=0
+ v(xline.xcell4.s0p)=0 v(xline.xcell4.s0n)=0 v(xline.xcell4.s1p)=0 v(xline.xcell4.s1n)=0 v(xline.xcell4.s2p)=0 v(xline.xcell4.s2n)=0
+ v(xline.xcell5.s0p)=0 v(xline.xcell5.s0n)=0 v(xline.xcell5.s1p)=0 v(xline.xcell5.s1n)=0 v(xline.xcell5.s2p)=0 v(xline.xcell5.s2n)=0
+ v(xline.xcell6.s0p)=0 v(xline.xcell6.s0n)=0 v(xline.xcell6.s1p)=0 v(xline.xcell6.s1n)=0 v(xline.xcell6.s2p)=0 v(xline.xcell6.s2n)=0
+ v(xline.xcell7.s0p)=0 v(xline.xcell7.s0n)=0 v(xline.xcell7.s1p)=0 v(xline.xcell7.s1n)=0 v(xline.xcell7.s2p)=0 v(xline.xcell7.s2n)=0
+ v(xline.xcell8.s0p)=0 v(xline.xcell8.s0n)=0 v(xline.xcell8.s1p)=0 v(xline.xcell8.s1n)=0 v(xline.xcell8.s2p)=0 v(xline.xcell8.s2n)=0
* The interpolators' band plates float the same way and are held at 0 V too.
.ic v(xinterp.s0a)=0 v(xinterp.s1a)=0 v(xinterp.s2a)=0 v(xinterp.s0b)=0 v(xinterp.s1b)=0 v(xinterp.s2b)=0 v(xinterp.s0m)=0 v(xinterp.s1m)=0 v(xinterp.s2m)=0 v(xinterp8.s0a)=0 v(xinterp8.s1a)=0 v(xinterp8.s2a)=0 v(xinterp8.s0b)=0 v(xinterp8.s1b)=0 v(xinterp8.s2b)=0 v(xinterp8.s0m)=0 v(xinterp8.s1m)=0 v(xinterp8.s2m)=0

* Where the operating point search starts, written by the bench (meas/fine_bench.cpp): gmin stepping
* (noopiter) in a corner's or sample's first run, and that run's operating point as a nodeset after it.
.include fine_op_start.inc
.options method=trap klu
.save i(vpump_sense) v(supply) v(vctrl) v(xinit.vcal) v(clk_in) v(clk_fine) v(load) v(out_a) v(out_b) v(xinterp.mix) v(xmux.mux_a) v(xmux.mux_b)
+ v(tap0c) v(tap1c) v(tap2c) v(tap3c) v(tap4c) v(tap5c) v(tap6c) v(tap7c) v(tap8c)
.save v(xmux.pa0) v(xmux.na0) v(xmux.pa1) v(xmux.na1) v(xmux.pa2) v(xmux.na2) v(xmux.pa3) v(xmux.na3) v(xmux.pa4) v(xmux.na4) v(xmux.pa5) v(xmux.na5) v(xmux.pa6) v(xmux.na6) v(xmux.pa7) v(xmux.na7)
.save v(xmux.pb1) v(xmux.nb1) v(xmux.pb2) v(xmux.nb2) v(xmux.pb3) v(xmux.nb3) v(xmux.pb4) v(xmux.nb4) v(xmux.pb5) v(xmux.nb5) v(xmux.pb6) v(xmux.nb6) v(xmux.pb7) v(xmux.nb7) v(xmux.pb8) v(xmux.nb8)
.tran {t_step} {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata fine_run.dat i(vpump_sense) v(supply) v(vctrl) v(xinit.vcal) v(clk_in) v(clk_fine) v(load) v(out_a) v(out_b) v(xinterp.mix) v(xmux.mux_a) v(xmux.mux_b) v(tap0c) v(tap1c) v(tap2c) v(tap3c) v(tap4c) v(tap5c) v(tap6c) v(tap7c) v(tap8c) v(xmux.pa0) v(xmux.na0) v(xmux.pa1) v(xmux.na1) v(xmux.pa2) v(xmux.na2) v(xmux.pa3) v(xmux.na3) v(xmux.pa4) v(xmux.na4) v(xmux.pa5) v(xmux.na5) v(xmux.pa6) v(xmux.na6) v(xmux.pa7) v(xmux.na7) v(xmux.pb1) v(xmux.nb1) v(xmux.pb2) v(xmux.nb2) v(xmux.pb3) v(xmux.nb3) v(xmux.pb4) v(xmux.nb4) v(xmux.pb5) v(xmux.nb5) v(xmux.pb6) v(xmux.nb6) v(xmux.pb7) v(xmux.nb7) v(xmux.pb8) v(xmux.nb8)
.endc
.end

* Signal path of the core held at lock, with charge kicks from noise_kicks.inc
* The PFD, pump, sampler, divider and retimer are not on the path from clk_in to clk_fine, so only their
* input stages are here, as loads. The bench writes the probed blocks, the mux and the kicks.
.include noise_probed.inc

* supplies
vsupply supply 0 {vdd}
rsupply supply 0 1meg
vdd_path p_path 0 {vdd}

* reference from the chip PLL, 40 ps edges through 100 Ohm
vclk clk_source 0 pulse(0 {vdd} {t_first} 40p 40p {period/2-40p} {period})
rclk clk_source clk_in 100
cclk clk_in 0 5f $ estimated wire load

* static levels through 1 kOhm
vband0 band0_source 0 {vdd*bit0}
vband1 band1_source 0 {vdd*bit1}
vband2 band2_source 0 {vdd*bit2}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
vlow_levels low_levels 0 0
rhalf low_levels half_rate 1k
vsela0 sela0_source 0 {vdd*sa0}
vsela1 sela1_source 0 {vdd*sa1}
vsela2 sela2_source 0 {vdd*sa2}
vselb0 selb0_source 0 {vdd*sb0}
vselb1 selb1_source 0 {vdd*sb1}
vselb2 selb2_source 0 {vdd*sb2}
rsela0 sela0_source sela0 1k
rsela1 sela1_source sela1 1k
rsela2 sela2_source sela2 1k
rselb0 selb0_source selb0 1k
rselb1 selb1_source selb1 1k
rselb2 selb2_source selb2 1k
* load held high, so the select flops take the static code on every replica clock
vload load_source 0 {vdd}
rload load_source load 1k

* reference, line and bias
xref clk_in vbn vbp ref_p ref_n p_path 0 mid_p mid_n ref_buffer_probed
xline ref_p ref_n vbn vbp band0 band1 band2 tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c
+ tap4a tap4b tap4c tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c p_path 0 op3 on3 op4 on4
+ op5 on5 op7 on7 dll_line_probed
xbias vctrl vbn vbp ipump p_path 0 line_bias
xfilter vctrl half_rate 0 loop_filter

* pump input in place of the pump, which is off while vctrl is held
XMipump ipump ipump p_path p_path sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fine path
.include noise_mux.inc
xinterp out_a out_b half_rate fine p_path 0 mix interpolator_probed
xdrvfine fine clk_fine p_path 0 drv_mid output_driver_probed
cfine clk_fine 0 50f

* input stages of the blocks left out
xsample0 tap0c sample0 p_path 0 phase_sampler_input
xsample1 tap1c sample1 p_path 0 phase_sampler_input
xsample2 tap2c sample2 p_path 0 phase_sampler_input
xsample3 tap3c sample3 p_path 0 phase_sampler_input
xsample4 tap4c sample4 p_path 0 phase_sampler_input
xsample5 tap5c sample5 p_path 0 phase_sampler_input
xsample6 tap6c sample6 p_path 0 phase_sampler_input
xsample7 tap7c sample7 p_path 0 phase_sampler_input
xsample8 tap8c sample8 p_path 0 phase_sampler_input
xpfd_ref tap0c pfd_ref p_path 0 pfd_inv_small
xpfd_fb tap8c pfd_fb p_path 0 pfd_inv_small
xdivider_in tap6c divider_in p_path 0 jd_inv wn=1.26 wp=1.68
xdivider_clk clk_in divider_clk p_path 0 jd_inv wn=1.26 wp=1.68
xretimer_in fine retimer_in p_path 0 cr_inv wn=0.42 wp=0.84

* estimated wire loads between blocks, as in maadll_core
Cw_ref_p ref_p 0 2f
Cw_ref_n ref_n 0 2f
Cw_vbn vbn 0 20f
Cw_vbp vbp 0 20f
Cw_vctrl vctrl 0 10f
Cw_ipump ipump 0 5f
Cw_tap0a tap0a 0 3f
Cw_tap0b tap0b 0 3f
Cw_tap1a tap1a 0 3f
Cw_tap1b tap1b 0 3f
Cw_tap2a tap2a 0 3f
Cw_tap2b tap2b 0 3f
Cw_tap3a tap3a 0 3f
Cw_tap3b tap3b 0 3f
Cw_tap4a tap4a 0 3f
Cw_tap4b tap4b 0 3f
Cw_tap5a tap5a 0 3f
Cw_tap5b tap5b 0 3f
Cw_tap6a tap6a 0 3f
Cw_tap6b tap6b 0 3f
Cw_tap7a tap7a 0 3f
Cw_tap7b tap7b 0 3f
Cw_tap8a tap8a 0 3f
Cw_tap8b tap8b 0 3f
Cw_tap0c tap0c 0 6f
Cw_tap1c tap1c 0 4f
Cw_tap2c tap2c 0 4f
Cw_tap3c tap3c 0 4f
Cw_tap4c tap4c 0 4f
Cw_tap5c tap5c 0 4f
Cw_tap6c tap6c 0 6f
Cw_tap7c tap7c 0 4f
Cw_tap8c tap8c 0 6f
Cw_out_a out_a 0 3f
Cw_out_b out_b 0 3f
Cw_fine fine 0 3f
Cw_load load 0 3f

* charge kicks, one source a node
.include noise_kicks.inc

* vctrl at the lock point, the pump being left out
.ic v(vctrl)={vpre}

.options method=trap
.save v(clk_in) v(mid_p) v(mid_n) v(ref_p) v(ref_n) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op7) v(on7) v(tap0c) v(tap2c) v(tap4c) v(tap5c) v(tap6c) v(tap8c) v(tap4a) v(out_a) v(out_b) v(mix) v(fine) v(drv_mid) v(clk_fine) v(vctrl) v(vbn) v(vbp) v(ipump) v(supply)
.tran {t_step} {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata kick_run.dat v(clk_in) v(mid_p) v(mid_n) v(ref_p) v(ref_n) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op7) v(on7) v(tap0c) v(tap2c) v(tap4c) v(tap5c) v(tap6c) v(tap8c) v(tap4a) v(out_a) v(out_b) v(mix) v(fine) v(drv_mid) v(clk_fine) v(vctrl) v(vbn) v(vbp) v(ipump) v(supply)
.endc
.end

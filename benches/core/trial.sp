* Whole-core band search trial; the bench writes the .param lines

* supplies, one source per block
vsupply supply 0 {vdd}
rsupply supply 0 1meg
vdd_ref p_ref 0 {vdd}
vdd_line p_line 0 {vdd}
vdd_bias p_bias 0 {vdd}
vdd_pfd p_pfd 0 {vdd}
vdd_pump p_pump 0 {vdd}
vdd_init p_init 0 {vdd}
vdd_sampler p_sampler 0 {vdd}
vdd_mux p_mux 0 {vdd}
vdd_interp p_interp 0 {vdd}
vdd_divider p_divider 0 {vdd}
vdd_retimer p_retimer 0 {vdd}
vdd_driver p_driver 0 {vdd}

* reference from the chip PLL, 40 ps edges through 100 Ohm
vclk clk_source 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
rclk clk_source clk_in 100
cclk clk_in 0 5f $ estimated wire load

* controller outputs, static for the whole run, through 1 kOhm
vband0 band0_source 0 {vdd*bit0}
vband1 band1_source 0 {vdd*bit1}
vband2 band2_source 0 {vdd*bit2}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
vinit init_source 0 {vdd*init_level}
rinit init_source init 1k
vcal cal_source 0 {vdd*cal_level}
rcal cal_source cal_hold 1k
venable enable_source 0 {vdd*enable_level}
renable enable_source enable 1k
vlocked locked_source 0 {vdd*locked_level}
rlocked locked_source locked 1k
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 1k
vlow_levels low_levels 0 0
rhalf low_levels half_rate 1k
rsela0 low_levels sela0 1k
rsela1 low_levels sela1 1k
rsela2 low_levels sela2 1k
rselb0 low_levels selb0 1k
rselb1 low_levels selb1 1k
rselb2 low_levels selb2 1k
rcopy low_levels copy_sel 1k
rcsel0 low_levels csel0 1k
rcsel1 low_levels csel1 1k
rcsel2 low_levels csel2 1k
rcsel3 low_levels csel3 1k
rpick low_levels load_pick 1k

* output and logic loads
cfine clk_fine 0 50f
ccoarse clk_coarse 0 50f
clogic clk_logic 0 10f
cpattern0 pattern0 0 2f
cpattern1 pattern1 0 2f
cpattern2 pattern2 0 2f
cpattern3 pattern3 0 2f
cpattern4 pattern4 0 2f
cpattern5 pattern5 0 2f
cpattern6 pattern6 0 2f
cpattern7 pattern7 0 2f
cearly early 0 2f
clate late 0 2f
cvlow vlow 0 2f
cvhigh vhigh 0 2f

xcore clk_in clk_fine clk_coarse clk_logic band0 band1 band2 enable init cal_hold locked sela0 sela1 sela2 selb0 selb1
+ selb2 copy_sel csel0 csel1 csel2 csel3 load_pick half_rate reset_n pattern0 pattern1 pattern2 pattern3
+ pattern4 pattern5 pattern6 pattern7 early late vlow vhigh p_ref p_line p_bias p_pfd p_pump p_init
+ p_sampler p_mux p_interp p_divider p_retimer p_driver 0 maadll_core

* Start vctrl where the previous stretch left it. bias_init's divider taps are started at their own ratios
* too, because with init or cal_hold high the operating point of the whole core can otherwise leave the
* resistor chain tens of volts off.
.ic v(xcore.vctrl)={vpre}
.ic v(xcore.xinit.d1)={vdd*21/22} v(xcore.xinit.d2)={vdd*20/22} v(xcore.xinit.d3)={vdd*19/22}
+ v(xcore.xinit.d4)={vdd*18/22} v(xcore.xinit.d5)={vdd*17/22} v(xcore.xinit.d6)={vdd*16/22}
+ v(xcore.xinit.vtop)={vdd*15/22} v(xcore.xinit.d8)={vdd*14/22} v(xcore.xinit.d9)={vdd*13/22}
+ v(xcore.xinit.d10)={vdd*12/22} v(xcore.xinit.vcal)={vdd*11/22} v(xcore.xinit.d12)={vdd*10/22}
+ v(xcore.xinit.d13)={vdd*9/22} v(xcore.xinit.d14)={vdd*8/22} v(xcore.xinit.d15)={vdd*7/22}
+ v(xcore.xinit.d16)={vdd*6/22} v(xcore.xinit.d17)={vdd*5/22} v(xcore.xinit.d18)={vdd*4/22}
+ v(xcore.xinit.d19)={vdd*3/22} v(xcore.xinit.d20)={vdd*2/22} v(xcore.xinit.d21)={vdd*1/22}

* Go straight to gmin stepping. Direct Newton from 0 V can take the body term of a kit xhigh_po resistor
* (the sampler reference's, at ff) out of range, and the error line fails the run even though gmin stepping
* then converges.
.options noopiter
.options method=trap klu
.save v(supply) v(clk_in) v(xcore.tap0c) v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(xcore.vctrl)
+ v(clk_logic) v(xcore.strobe) v(pattern0) v(pattern1) v(pattern2) v(pattern3) v(pattern4) v(pattern5)
+ v(pattern6) v(pattern7) v(early) v(late) v(vlow) v(vhigh)
.tran {t_step} {t_stop} 0 {t_max}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata trial_run.dat v(supply) v(clk_in) v(xcore.tap0c) v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(xcore.vctrl) v(clk_logic) v(xcore.strobe) v(pattern0) v(pattern1) v(pattern2) v(pattern3) v(pattern4) v(pattern5) v(pattern6) v(pattern7) v(early) v(late) v(vlow) v(vhigh)
.endc
.end

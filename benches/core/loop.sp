* Whole-core loop body; the bench writes core_clock.inc and the .param lines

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
.include core_clock.inc
rclk clk_source clk_in 100
cclk clk_in 0 5f $ estimated wire load

* static levels through 1 kOhm
vband0 band0_source 0 {vdd*bit0}
vband1 band1_source 0 {vdd*bit1}
vband2 band2_source 0 {vdd*bit2}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
vhalf half_source 0 {vdd*half}
rhalf half_source half_rate 1k
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
renable enable_source enable 1k
* locked high throughout: the divider counts tap 6, as it does in lock
vlocked locked_source 0 {vdd}
rlocked locked_source locked 1k
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source reset_n 1k
vlow_levels low_levels 0 0
rinit low_levels init 1k
rcal low_levels cal_hold 1k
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

* The pump is off until enable, and init and cal_hold are low, so nothing but this preset sets vctrl
* before enable.
.ic v(xcore.vctrl)={vpre}

* KLU gives the same time points and edges as the default solver in half the CPU time.
.options method=trap klu
.save v(xcore.tap0c) v(xcore.tap1c) v(xcore.tap2c) v(xcore.tap3c) v(xcore.tap4c) v(xcore.tap5c)
+ v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(supply) v(enable) v(xcore.vctrl) v(clk_logic)
+ i(vdd_ref) i(vdd_line) i(vdd_bias) i(vdd_pfd) i(vdd_pump) i(vdd_init) i(vdd_sampler) i(vdd_mux)
+ i(vdd_interp) i(vdd_divider) i(vdd_retimer) i(vdd_driver)
.tran {t_step} {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata core_run.dat v(xcore.tap0c) v(xcore.tap1c) v(xcore.tap2c) v(xcore.tap3c) v(xcore.tap4c) v(xcore.tap5c) v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(supply) v(enable) v(xcore.vctrl) v(clk_logic) i(vdd_ref) i(vdd_line) i(vdd_bias) i(vdd_pfd) i(vdd_pump) i(vdd_init) i(vdd_sampler) i(vdd_mux) i(vdd_interp) i(vdd_divider) i(vdd_retimer) i(vdd_driver)
.endc
.end

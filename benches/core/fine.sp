* Whole-core fine-code walk at 640 MHz; the bench writes fine_selects.inc and the .param lines

* one supply for every block
vsupply supply 0 {vdd}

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
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
renable enable_source enable 1k
* locked high throughout: the divider counts tap 6, as it does in lock
vlocked locked_source 0 {vdd}
rlocked locked_source locked 1k
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
rreset reset_source reset_n 1k
vlow_levels low_levels 0 0
rhalf low_levels half_rate 1k
rinit low_levels init 1k
rcal low_levels cal_hold 1k
rcopy low_levels copy_sel 1k
rcsel0 low_levels csel0 1k
rcsel1 low_levels csel1 1k
rcsel2 low_levels csel2 1k
rcsel3 low_levels csel3 1k
rpick low_levels load_pick 1k

* Gray selects of the walk through 1 kOhm
.include fine_selects.inc
rsela0 sela0_source sela0 1k
rsela1 sela1_source sela1 1k
rsela2 sela2_source sela2 1k
rselb0 selb0_source selb0 1k
rselb1 selb1_source selb1 1k
rselb2 selb2_source selb2 1k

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
+ pattern4 pattern5 pattern6 pattern7 early late vlow vhigh supply supply supply supply supply supply
+ supply supply supply supply supply supply 0 maadll_core

* The pump is off until enable, and init and cal_hold are low, so nothing but this preset sets vctrl
* before enable.
.ic v(xcore.vctrl)={vpre}

* KLU halves the CPU time of this deck and gives the same time points and edges as the default solver.
.options method=trap klu
.save v(xcore.tap0c) v(xcore.tap1c) v(xcore.tap2c) v(xcore.tap3c) v(xcore.tap4c) v(xcore.tap5c)
+ v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(supply) v(clk_in) v(clk_fine) v(xcore.load) v(xcore.vctrl)
.tran {t_step} {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata fine_run.dat v(xcore.tap0c) v(xcore.tap1c) v(xcore.tap2c) v(xcore.tap3c) v(xcore.tap4c) v(xcore.tap5c) v(xcore.tap6c) v(xcore.tap7c) v(xcore.tap8c) v(supply) v(clk_in) v(clk_fine) v(xcore.load) v(xcore.vctrl)
.endc
.end

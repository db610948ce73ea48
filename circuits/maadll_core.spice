* maadll core: DLL, tap muxes, interpolator, divider and retimer
.subckt maadll_core clk_in clk_fine clk_coarse clk_logic band0 band1 band2 enable init cal_hold locked sela0 sela1 sela2 selb0 selb1
+ selb2 copy_sel csel0 csel1 csel2 csel3 load_pick half_rate reset_n pattern0 pattern1 pattern2 pattern3
+ pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd_ref vdd_line vdd_bias vdd_pfd vdd_pump vdd_init
+ vdd_sampler vdd_mux vdd_interp vdd_divider vdd_retimer vdd_driver vss

* reference and line
xref clk_in vbn vbp ref_p ref_n vdd_ref vss ref_buffer
xline ref_p ref_n vbn vbp band0 band1 band2 tap0a tap0b tap0c tap1a tap1b tap1c tap2a tap2b tap2c tap3a tap3b tap3c
+ tap4a tap4b tap4c tap5a tap5b tap5c tap6a tap6b tap6c tap7a tap7b tap7c tap8a tap8b tap8c vdd_line vss dll_line
xbias vctrl vbn vbp ipump vdd_bias vss line_bias

* loop
xpfd tap0c tap8c tap7c enable up upb dn dnb vdd_pfd vss pfd
xpump up upb dn dnb ipump vctrl vdd_pump vss charge_pump
xfilter vctrl half_rate vss loop_filter
xinit init cal_hold vctrl vdd_init vss bias_init
xsampler tap0c tap1c tap2c tap3c tap4c tap5c tap6c tap7c tap8c strobe vctrl pattern0 pattern1 pattern2 pattern3
+ pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd_sampler vss phase_sampler

* fine path
xmux tap0a tap1a tap2a tap3a tap4a tap5a tap6a tap7a tap8a tap0b tap1b tap2b tap3b tap4b tap5b tap6b tap7b tap8b
+ sela0 sela1 sela2 selb0 selb1 selb2 load half_rate reset_n vbn vbp band0 band1 band2 out_a out_b out_a8 out_b8 vdd_mux vss
+ tap_mux
xinterp out_a out_b vbn vbp band0 band1 band2 fine_rise vdd_interp vss interpolator
xinterp8 out_a8 out_b8 vbn vbp band0 band1 band2 fine_fall vdd_interp vss interpolator
xcombiner fine_rise fine_fall fine vdd_interp vss edge_combiner
xdrvfine fine clk_fine vdd_driver vss output_driver

* coarse path
xdiv tap6c clk_in locked half_rate reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9
+ phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic vdd_divider vss johnson_divider
xretimer phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14
+ phase15 csel0 csel1 csel2 csel3 copy_sel load fine coarse vdd_retimer vss coarse_retimer
xdrvcoarse coarse clk_coarse vdd_driver vss output_driver

* estimated wire loads between blocks
Cw_ref_p ref_p vss 2f
Cw_ref_n ref_n vss 2f
Cw_vbn vbn vss 20f
Cw_vbp vbp vss 20f
Cw_vctrl vctrl vss 10f
Cw_ipump ipump vss 5f
Cw_tap0a tap0a vss 3f
Cw_tap0b tap0b vss 3f
Cw_tap1a tap1a vss 3f
Cw_tap1b tap1b vss 3f
Cw_tap2a tap2a vss 3f
Cw_tap2b tap2b vss 3f
Cw_tap3a tap3a vss 3f
Cw_tap3b tap3b vss 3f
Cw_tap4a tap4a vss 3f
Cw_tap4b tap4b vss 3f
Cw_tap5a tap5a vss 3f
Cw_tap5b tap5b vss 3f
Cw_tap6a tap6a vss 3f
Cw_tap6b tap6b vss 3f
Cw_tap7a tap7a vss 3f
Cw_tap7b tap7b vss 3f
Cw_tap8a tap8a vss 3f
Cw_tap8b tap8b vss 3f
Cw_tap0c tap0c vss 6f
Cw_tap1c tap1c vss 4f
Cw_tap2c tap2c vss 4f
Cw_tap3c tap3c vss 4f
Cw_tap4c tap4c vss 4f
Cw_tap5c tap5c vss 4f
Cw_tap6c tap6c vss 6f
Cw_tap7c tap7c vss 4f
Cw_tap8c tap8c vss 6f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_out_a out_a vss 3f
Cw_out_b out_b vss 3f
Cw_out_a8 out_a8 vss 3f
Cw_out_b8 out_b8 vss 3f
Cw_fine_rise fine_rise vss 3f
Cw_fine_fall fine_fall vss 3f
Cw_fine fine vss 3f
Cw_coarse coarse vss 3f
Cw_strobe strobe vss 3f
Cw_load load vss 3f
Cw_phase0 phase0 vss 3f
Cw_phase1 phase1 vss 3f
Cw_phase2 phase2 vss 3f
Cw_phase3 phase3 vss 3f
Cw_phase4 phase4 vss 3f
Cw_phase5 phase5 vss 3f
Cw_phase6 phase6 vss 3f
Cw_phase7 phase7 vss 3f
Cw_phase8 phase8 vss 3f
Cw_phase9 phase9 vss 3f
Cw_phase10 phase10 vss 3f
Cw_phase11 phase11 vss 3f
Cw_phase12 phase12 vss 3f
Cw_phase13 phase13 vss 3f
Cw_phase14 phase14 vss 3f
Cw_phase15 phase15 vss 3f
.ends maadll_core

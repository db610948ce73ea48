* phase_sampler

* static latch, open while en is high, x follows d and xb is its inverse
* The keeper is gated off while the latch is open, so writing is not a ratio fight.
.subckt phase_sampler_latch d en en_n x xb vdd vss
XMpn d en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMpp d en_n x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMin xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next pass gate
XMip xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ rise within about 1.3 of the fall
XMkp1 keep_p xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XMkp2 x en keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XMkn2 x en_n keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
XMkn1 keep_n xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
.ends phase_sampler_latch

* master-slave flop, q = not d, taken when mopen falls
.subckt phase_sampler_flop d mopen mopen_n sopen sopen_n q vdd vss
Xmaster d mopen mopen_n master master_n vdd vss phase_sampler_latch
Xslave master_n sopen sopen_n slave slave_n vdd vss phase_sampler_latch
XMon q slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one logic input and its wire
XMop q slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
.ends phase_sampler_flop

.subckt phase_sampler_nand2 a b y vdd vss
XMna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two at twice the minimum
XMnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
.ends phase_sampler_nand2

.subckt phase_sampler_nand3 a b c y vdd vss
XMna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three at twice the minimum
XMnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
XMnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
.ends phase_sampler_nand3

* y = not (a or b), only input a is fast
.subckt phase_sampler_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ closes the master, about 18 fF in 25 ps
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, blocking side is not timed
XMpa y a p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two, opens the master within about 200 ps
XMpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
.ends phase_sampler_nor2

* small inverter, the one load each tap input sees, also used for light internal nets
.subckt phase_sampler_input a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, toggles at 640 MHz
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the PFD and divider inputs
.ends phase_sampler_input

* inverter for the slower enable nets
.subckt phase_sampler_driver a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up to twenty gates and wire, about 18 fF
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for even edges
.ends phase_sampler_driver

* window references from a small bandgap, so that neither supply nor corner
* moves the thresholds. The amplifier reads taps a quarter of the way up the
* two diode branches, because at va and vb (0.62 V hot) its tail would run out
* of headroom and the loop could rest in a second, low state.
.subckt phase_sampler_reference ref_high ref_low bias_n bias_p vdd vss

* output device
XMo ref_high gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA with only 0.5 V across it at ss
XCc gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole, about 0.8 pF

* diode branches, 0.5 uA each
* The branch resistors are 0.69 um wide, because their mismatch reaches the
* output about twelve times.
XRat ref_high tap_a vss sky130_fd_pr__res_xhigh_po_0p69 l=233
XRab tap_a va vss sky130_fd_pr__res_xhigh_po_0p69 l=77.7
XRbt ref_high tap_b vss sky130_fd_pr__res_xhigh_po_0p69 l=233
XRbb tap_b vb vss sky130_fd_pr__res_xhigh_po_0p69 l=77.7
XRdelta vb ve vss sky130_fd_pr__res_xhigh_po_0p69 l=35.7 $ sets the 0.5 uA from the 56 mV difference of the diodes
XQa vss vss va sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb1 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb2 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb3 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb4 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb5 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb6 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb7 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb8 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68

* ref_low tap, 1 uA
XRlt ref_high ref_low vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRlb ref_low vss vss sky130_fd_pr__res_xhigh_po_0p35 l=75

* amplifier
XMat tail bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the bias current
XMa1 amp_m tap_b tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair for low offset
XMa2 gate tap_a tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair for low offset
XMa3 amp_m amp_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no larger, or the mirror pole falls inside the loop bandwidth
XMa4 gate amp_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load

* start-up
* Until tap_a passes about 0.4 V the sense node stays high and pulls the
* output gate down. In operation tap_a sits at 0.77 V or more and sense is
* within a few millivolts of vss.
XMsp sense bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsn sense tap_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector
XMsg gate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the kick at power-up

.ends phase_sampler_reference

.subckt phase_sampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 strobe vctrl pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd vss

* input buffers
Xin0 tap0 tap0_n vdd vss phase_sampler_input
Xin1 tap1 tap1_n vdd vss phase_sampler_input
Xin2 tap2 tap2_n vdd vss phase_sampler_input
Xin3 tap3 tap3_n vdd vss phase_sampler_input
Xin4 tap4 tap4_n vdd vss phase_sampler_input
Xin5 tap5 tap5_n vdd vss phase_sampler_input
Xin6 tap6 tap6_n vdd vss phase_sampler_input
Xin7 tap7 tap7_n vdd vss phase_sampler_input
Xin8 tap8 tap8_n vdd vss phase_sampler_input
Xinst strobe strobe_n vdd vss phase_sampler_input
Cw_tap8_n tap8_n vss 1f $ estimated wire load

* tap 0 clock copies
* Only the master clock hangs on tap0_p. The strobe register and the slave
* run from a later copy, to keep the sampling path short.
XMt0n tap0_p tap0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the master NOR and one inverter
XMt0p tap0_p tap0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ its rise starts the sampling, about 25 ps
XMt0qn tap0_q tap0_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, untimed copy
XMt0qp tap0_q tap0_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, untimed copy
Xtap0_r tap0_q tap0_r vdd vss phase_sampler_input

* strobe register
* The strobe is taken on the falling edge of tap 0 and held for a whole
* period, so the enable never moves while tap 0 is high. The first latch is
* open while tap 0 is high, the second while it is low.
Xstrobe_first strobe_n tap0_r tap0_q strobe_first_n strobe_first vdd vss phase_sampler_latch
Xstrobe_second strobe_first tap0_q tap0_r strobe_second strobe_second_n vdd vss phase_sampler_latch
Xenable strobe_second_n enable vdd vss phase_sampler_input

* sampling enables
* The master closes on the rise of tap0_p through one NOR (its PMOS side one
* inverter later). It opens from the first strobe latch, which has settled
* before tap 0 falls, so the master follows its data for most of the low phase.
* Each side waits for the other side's clock to turn off, so master and slave
* never pass data together.
Xmaster_block strobe_first slave_open_n master_block vdd vss phase_sampler_nand2
Xmaster_nor tap0_p master_block master_open vdd vss phase_sampler_nor2
Xmaster_open_n master_open master_open_n vdd vss phase_sampler_driver
Xslave_nand enable tap0_r master_open_n slave_open_x vdd vss phase_sampler_nand3
Xslave_open slave_open_x slave_open vdd vss phase_sampler_driver
Xslave_open_n slave_open slave_open_n vdd vss phase_sampler_driver
Cw_master_open master_open vss 4f $ estimated wire load
Cw_master_open_n master_open_n vss 4f $ estimated wire load
Cw_slave_open slave_open vss 4f $ estimated wire load
Cw_slave_open_n slave_open_n vss 4f $ estimated wire load

* late window clock
* The late flop closes two inverters after the master, which puts its
* sampling point about 100 ps after tap 0.
XMld1n late_delay master_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XMld1p late_delay master_open vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ delay stage
Xlate_master_open late_delay late_master_open vdd vss phase_sampler_input
Xlate_master_open_n late_master_open late_master_open_n vdd vss phase_sampler_input
Xlate_slave_nand enable tap0_r late_master_open_n late_slave_open_x vdd vss phase_sampler_nand3
Xlate_slave_open late_slave_open_x late_slave_open vdd vss phase_sampler_input
Xlate_slave_open_n late_slave_open late_slave_open_n vdd vss phase_sampler_input

* early window delay
* Two plain inverters, the first with a weak pull-up. A single slow stage is
* not used because the master clock kicks a weak data node by several hundred
* millivolts.
XMt8sn tap8_delay tap8_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load on tap8_n
XMt8sp tap8_delay tap8_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, its rise on tap 8 rising sets the early window
XMt8bn tap8_slow tap8_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the early flop
XMt8bp tap8_slow tap8_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the early flop

* tap pattern
Xpattern0 tap1_n master_open master_open_n slave_open slave_open_n pattern0 vdd vss phase_sampler_flop
Xpattern1 tap2_n master_open master_open_n slave_open slave_open_n pattern1 vdd vss phase_sampler_flop
Xpattern2 tap3_n master_open master_open_n slave_open slave_open_n pattern2 vdd vss phase_sampler_flop
Xpattern3 tap4_n master_open master_open_n slave_open slave_open_n pattern3 vdd vss phase_sampler_flop
Xpattern4 tap5_n master_open master_open_n slave_open slave_open_n pattern4 vdd vss phase_sampler_flop
Xpattern5 tap6_n master_open master_open_n slave_open slave_open_n pattern5 vdd vss phase_sampler_flop
Xpattern6 tap7_n master_open master_open_n slave_open slave_open_n pattern6 vdd vss phase_sampler_flop
Xpattern7 tap8_n master_open master_open_n slave_open slave_open_n pattern7 vdd vss phase_sampler_flop

* lock window
Xearly tap8_slow master_open master_open_n slave_open slave_open_n early vdd vss phase_sampler_flop
Xlate tap8_n late_master_open late_master_open_n late_slave_open late_slave_open_n late_n vdd vss phase_sampler_flop
Xlate_out late_n late vdd vss phase_sampler_input

* references, about 1.21 and 0.55 V
Xreference ref_high ref_low bias_n bias_p vdd vss phase_sampler_reference

* bias
XRbias vdd bias_n vss sky130_fd_pr__res_xhigh_po_0p35 l=88 $ about 2 uA into the diode
XMbd bias_n bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold diode leaves most of vdd across the resistor
XMbm bias_p bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the bias current
XMbp bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode for the low comparator

* vhigh comparator, NMOS pair for inputs near 1.3 V
XMht high_tail bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, quarter of the bias current
XMh1 high_mirror vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pair, gate only on vctrl
XMh2 high_out ref_high high_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pair
XMh3 high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMh4 high_out high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMh5 high_x high_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage, overdrives the sink
XMh6 high_x bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink, quarter of the bias current
XMh7 vhigh high_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output to the logic
XMh8 vhigh high_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output to the logic

* vlow comparator, PMOS pair for inputs near 0.5 V
XMlt low_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, mirrors the bias branch
XMl1 low_mirror ref_low low_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pair
XMl2 low_out vctrl low_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pair, gate only on vctrl
XMl3 low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMl4 low_out low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMl5 low_x low_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage, overdrives the source
XMl6 low_x bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source, mirrors the bias branch
XMl7 vlow low_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output to the logic
XMl8 vlow low_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output to the logic

.ends phase_sampler

* coarse_retimer

* inverter, sized per instance
.subckt cr_inv a y vdd vss wn=0.42 wp=0.84
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
.ends cr_inv

.subckt cr_nor2 a b y vdd vss
XMp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
.ends cr_nor2

.subckt cr_nand2 a b y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
XMn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static decode, speed irrelevant
XMn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static decode, speed irrelevant
.ends cr_nand2

* transmission gate, on while en is high
.subckt cr_tg a b en enb vdd vss
XMn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the shared node small
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the shared node small
.ends cr_tg

* latch, open while en is high, q follows d
.subckt cr_latch d en enb q qb vdd vss
Xin d n1 en enb vdd vss cr_tg
Xi1 n1 qb vdd vss cr_inv wn=0.42 wp=0.84 $ drives one gate and the output inverter
Xi2 qb q vdd vss cr_inv wn=0.42 wp=0.84 $ drives one gate and the keeper
Xfb q n1 enb en vdd vss cr_tg
.ends cr_latch

* static flip-flop, q takes d on the rising edge of ck
.subckt cr_dff d ck ckb q vdd vss
Xm1 d m1 ckb ck vdd vss cr_tg
Xm2 m1 m2 vdd vss cr_inv wn=0.42 wp=0.84 $ drives the slave gate
Xm3 m2 m3 vdd vss cr_inv wn=0.42 wp=0.84 $ keeper
Xm4 m3 m1 ck ckb vdd vss cr_tg
Xs1 m2 s1 ck ckb vdd vss cr_tg
Xs2 s1 q vdd vss cr_inv wn=0.64 wp=1.28 $ drives the next flop or the copy mux
Xs3 q s3 vdd vss cr_inv wn=0.42 wp=0.84 $ keeper
Xs4 s3 s1 ckb ck vdd vss cr_tg
.ends cr_dff

.subckt coarse_retimer phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 csel0 csel1 csel2 csel3 copy_sel load clk_fine coarse vdd vss

* fine clock
* The inverter chain makes the flops capture about 350 ps after clk_fine at tt. The phases reach
* them about 650 ps after tap 6, so a short buffer would put the code-0 edge at the start of the window.
Xck1 clk_fine fd1 vdd vss cr_inv wn=0.42 wp=0.84 $ one small gate on the fine clock
Xck2 fd1 fd2 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck3 fd2 fd3 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck4 fd3 fd4 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck5 fd4 fd5 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck6 fd5 fd6 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck7 fd6 fd7 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck8 fd7 fd8 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck9 fd8 fd9 vdd vss cr_inv wn=0.42 wp=0.84 $ delay stage
Xck10 fd9 fck vdd vss cr_inv wn=1 wp=2 $ three flops and the load gate
Xck11 fck fckb vdd vss cr_inv wn=1 wp=2 $ three flops
Cw_fck fck vss 3f $ estimated wire load
Cw_fckb fckb vss 3f $ estimated wire load

* select load, open while load is high and the fine clock is low
Xlb load loadb vdd vss cr_inv wn=0.42 wp=0.84 $ one gate on the load line
Xen loadb fck en0 vdd vss cr_nor2
Xenb en0 enb vdd vss cr_inv wn=0.84 wp=1.68 $ seventeen latches
Xen2 enb en vdd vss cr_inv wn=0.84 wp=1.68 $ seventeen latches

* one-hot decode ahead of the latches, so a code change never passes another phase
Xcb0 csel0 cb0 vdd vss cr_inv wn=0.42 wp=0.84 $ static
Xcb1 csel1 cb1 vdd vss cr_inv wn=0.42 wp=0.84 $ static
Xcb2 csel2 cb2 vdd vss cr_inv wn=0.42 wp=0.84 $ static
Xcb3 csel3 cb3 vdd vss cr_inv wn=0.42 wp=0.84 $ static
Xlo0 csel1 csel0 lo0 vdd vss cr_nor2
Xlo1 csel1 cb0 lo1 vdd vss cr_nor2
Xlo2 cb1 csel0 lo2 vdd vss cr_nor2
Xlo3 cb1 cb0 lo3 vdd vss cr_nor2
Xhi0 csel3 csel2 hi0 vdd vss cr_nor2
Xhi1 csel3 cb2 hi1 vdd vss cr_nor2
Xhi2 cb3 csel2 hi2 vdd vss cr_nor2
Xhi3 cb3 cb2 hi3 vdd vss cr_nor2
Xdec0 lo0 hi0 decb0 vdd vss cr_nand2
Xdec1 lo1 hi0 decb1 vdd vss cr_nand2
Xdec2 lo2 hi0 decb2 vdd vss cr_nand2
Xdec3 lo3 hi0 decb3 vdd vss cr_nand2
Xdec4 lo0 hi1 decb4 vdd vss cr_nand2
Xdec5 lo1 hi1 decb5 vdd vss cr_nand2
Xdec6 lo2 hi1 decb6 vdd vss cr_nand2
Xdec7 lo3 hi1 decb7 vdd vss cr_nand2
Xdec8 lo0 hi2 decb8 vdd vss cr_nand2
Xdec9 lo1 hi2 decb9 vdd vss cr_nand2
Xdec10 lo2 hi2 decb10 vdd vss cr_nand2
Xdec11 lo3 hi2 decb11 vdd vss cr_nand2
Xdec12 lo0 hi3 decb12 vdd vss cr_nand2
Xdec13 lo1 hi3 decb13 vdd vss cr_nand2
Xdec14 lo2 hi3 decb14 vdd vss cr_nand2
Xdec15 lo3 hi3 decb15 vdd vss cr_nand2

* held selects, selb low and sel high on the chosen phase
Xsel0 decb0 en enb selb0 sel0 vdd vss cr_latch
Xsel1 decb1 en enb selb1 sel1 vdd vss cr_latch
Xsel2 decb2 en enb selb2 sel2 vdd vss cr_latch
Xsel3 decb3 en enb selb3 sel3 vdd vss cr_latch
Xsel4 decb4 en enb selb4 sel4 vdd vss cr_latch
Xsel5 decb5 en enb selb5 sel5 vdd vss cr_latch
Xsel6 decb6 en enb selb6 sel6 vdd vss cr_latch
Xsel7 decb7 en enb selb7 sel7 vdd vss cr_latch
Xsel8 decb8 en enb selb8 sel8 vdd vss cr_latch
Xsel9 decb9 en enb selb9 sel9 vdd vss cr_latch
Xsel10 decb10 en enb selb10 sel10 vdd vss cr_latch
Xsel11 decb11 en enb selb11 sel11 vdd vss cr_latch
Xsel12 decb12 en enb selb12 sel12 vdd vss cr_latch
Xsel13 decb13 en enb selb13 sel13 vdd vss cr_latch
Xsel14 decb14 en enb selb14 sel14 vdd vss cr_latch
Xsel15 decb15 en enb selb15 sel15 vdd vss cr_latch
Xcopy copy_sel en enb copy copyb vdd vss cr_latch

* phase mux
Xmx0 phase0 mx sel0 selb0 vdd vss cr_tg
Xmx1 phase1 mx sel1 selb1 vdd vss cr_tg
Xmx2 phase2 mx sel2 selb2 vdd vss cr_tg
Xmx3 phase3 mx sel3 selb3 vdd vss cr_tg
Xmx4 phase4 mx sel4 selb4 vdd vss cr_tg
Xmx5 phase5 mx sel5 selb5 vdd vss cr_tg
Xmx6 phase6 mx sel6 selb6 vdd vss cr_tg
Xmx7 phase7 mx sel7 selb7 vdd vss cr_tg
Xmx8 phase8 mx sel8 selb8 vdd vss cr_tg
Xmx9 phase9 mx sel9 selb9 vdd vss cr_tg
Xmx10 phase10 mx sel10 selb10 vdd vss cr_tg
Xmx11 phase11 mx sel11 selb11 vdd vss cr_tg
Xmx12 phase12 mx sel12 selb12 vdd vss cr_tg
Xmx13 phase13 mx sel13 selb13 vdd vss cr_tg
Xmx14 phase14 mx sel14 selb14 vdd vss cr_tg
Xmx15 phase15 mx sel15 selb15 vdd vss cr_tg
Cw_mx mx vss 5f $ estimated wire load
Xmb mx mxb vdd vss cr_inv wn=0.64 wp=1.28 $ two flop inputs

* direct copy on the rising edge, opposite-edge copy on the falling edge then the rising edge
Xd1 mxb fck fckb qd1 vdd vss cr_dff
Xf1 mxb fckb fck qf1 vdd vss cr_dff
Xf2 qf1 fck fckb qf2 vdd vss cr_dff

* copy choice and output
Xcd qd1 cm copyb copy vdd vss cr_tg
Xcf qf2 cm copy copyb vdd vss cr_tg
Xo1 cm coarse vdd vss cr_inv wn=1 wp=2 $ output driver input and wire

.ends coarse_retimer

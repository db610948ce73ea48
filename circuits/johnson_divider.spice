* johnson_divider

* inverter, sized per instance
.subckt jd_inv a y vdd vss wn=0.42 wp=0.84
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
.ends jd_inv

.subckt jd_nor2 a b y vdd vss
XMp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
.ends jd_nor2

* transmission gate, on while en is high
.subckt jd_tg a b en enb vdd vss
XMn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
.ends jd_tg

* inverted majority of a, b, c
.subckt jd_majb a b c y vdd vss
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn3 y c n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn4 n2 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn5 n2 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMp1 y a p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, hole mobility
XMp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, hole mobility
XMp3 y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, hole mobility
XMp4 p2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, hole mobility
XMp5 p2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, hole mobility
.ends jd_majb

* inverted and-or: y = not ((a1 and b1) or (a2 and b2))
* With the slow edge of a tap buffer, pull-down stacks of 1.26 give the clock the delay the single 0.42 inverter
* gave (tap 6 to ck 189 ps against 190 ps, private whole-core runs at tt and 640 MHz); stacks of 0.84 gave 228 ps.
.subckt jd_aoi22 a1 b1 a2 b2 y vdd vss
XMn1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, 1.5 times the old clock inverter for a slow tap edge
XMn2 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, 1.5 times the old clock inverter for a slow tap edge
XMn3 y a2 n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, 1.5 times the old clock inverter for a slow tap edge
XMn4 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, 1.5 times the old clock inverter for a slow tap edge
XMp1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, doubled
XMp2 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, doubled
XMp3 y a2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, doubled
XMp4 y b2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, doubled
.ends jd_aoi22

* TSPC flip-flop, rising edge, qb = not d, rn low forces qb high
.subckt jd_tspc d clk rn qb vdd vss
* input stage, open while clk is low
XMp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, doubled
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, x drives one gate

* precharge and evaluate
XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge has half a period
XMn2 y x b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ fast fall of y keeps the qb dip short
XMn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ fast fall of y keeps the qb dip short

* output stage with reset
XMp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores qb after the dip
XMn4 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose, limits the dip while y falls
XMn5 c y e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, limits the dip
XMn6 e rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, limits the dip
XMpr qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset only, speed irrelevant
.ends jd_tspc

.subckt johnson_divider tap6 clk_in locked half_rate reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic vdd vss

* clock source
* In lock the divider counts tap 6, 3T/4 after tap 0, which times the retimer phases, the select load and the
* strobe against the fine path. Out of lock (init, band search, acquisition, failure, disabled) it counts
* clk_in itself, so neither a line too long to pass its pulses nor a reference buffer starved low in the window
* can stop clk_logic and the logic that would report it. locked changes a fixed delay after a clk_logic edge,
* so the switch comes at a set point in the old source's cycle, but clk_in and tap 6 may be any time apart,
* so it can shorten one phase of ck once; the self-correction of stages 4 and 8 clears any state that this
* upsets within one 40 MHz cycle.
Xlk locked unlocked vdd vss jd_inv wn=0.42 wp=0.84 $ static select
Xck1 tap6 locked clk_in unlocked ckb vdd vss jd_aoi22

* clock tree
Xck2 ckb ck vdd vss jd_inv wn=2 wp=4 $ nine flops and wire, about 45 fF, edge under 100 ps
Cw_ck ck vss 8f $ estimated wire load

* mode select
Xhr half_rate half_b vdd vss jd_inv wn=0.42 wp=0.84 $ static
Xfb8 nq8 fb half_b half_rate vdd vss jd_tg
Xfb4 nq4 fb half_rate half_b vdd vss jd_tg
Xp08 q8 p0m half_b half_rate vdd vss jd_tg
Xp04 q4 p0m half_rate half_b vdd vss jd_tg

* self-correction, stages 4 and 8 take a majority that includes their own output
Xmaj4 q3 q1 q4 d4b vdd vss jd_majb
Xd4 d4b d4 vdd vss jd_inv wn=0.42 wp=0.84 $ drives one flop input
Xmaj8 q7 q5 q8 d8b vdd vss jd_majb
Xd8 d8b d8 vdd vss jd_inv wn=0.42 wp=0.84 $ drives one flop input

* counter stages
Xs1 fb ck reset_n qbd1 vdd vss jd_tspc
Xs2 q1 ck reset_n qbd2 vdd vss jd_tspc
Xs3 q2 ck reset_n qbd3 vdd vss jd_tspc
Xs4 d4 ck reset_n qbd4 vdd vss jd_tspc
Xs5 q4 ck reset_n qbd5 vdd vss jd_tspc
Xs6 q5 ck reset_n qbd6 vdd vss jd_tspc
Xs7 q6 ck reset_n qbd7 vdd vss jd_tspc
Xs8 d8 ck reset_n qbd8 vdd vss jd_tspc

Xq1 qbd1 q1 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq2 qbd2 q2 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq3 qbd3 q3 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq4 qbd4 q4 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq5 qbd5 q5 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq6 qbd6 q6 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq7 qbd7 q7 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node
Xq8 qbd8 q8 vdd vss jd_inv wn=0.42 wp=0.84 $ small load on the dynamic node

Xn1 q1 nq1 vdd vss jd_inv wn=0.42 wp=0.84 $ light internal load
Xn3 q3 nq3 vdd vss jd_inv wn=0.42 wp=0.84 $ light internal load
Xn4 q4 nq4 vdd vss jd_inv wn=0.42 wp=0.84 $ light internal load
Xn5 q5 nq5 vdd vss jd_inv wn=0.42 wp=0.84 $ light internal load
Xn8 q8 nq8 vdd vss jd_inv wn=0.42 wp=0.84 $ light internal load

* phase outputs, taken as close to the flops as the polarity allows
Xo0 p0m phase0 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo1 qbd1 phase1 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo2 qbd2 phase2 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo3 qbd3 phase3 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo4 qbd4 phase4 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo5 qbd5 phase5 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo6 qbd6 phase6 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo7 qbd7 phase7 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo8 qbd8 phase8 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo9 q1 phase9 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo10 q2 phase10 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo11 q3 phase11 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo12 q4 phase12 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo13 q5 phase13 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo14 q6 phase14 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire
Xo15 q7 phase15 vdd vss jd_inv wn=0.64 wp=1.28 $ one retimer gate and wire

* logic clock
Xcl1 p0m cl1 vdd vss jd_inv wn=0.42 wp=0.84 $ keeps p0m lightly loaded
Xcl2 cl1 cl2 vdd vss jd_inv wn=0.84 wp=1.68 $ taper
Xcl3 cl2 clk_logic vdd vss jd_inv wn=2 wp=4 $ logic clock root, about 20 fF

* sampler strobe, state 8 (state 4 at half rate)
Xst fb nq1 st vdd vss jd_nor2
Xst1 st stb vdd vss jd_inv wn=0.42 wp=0.84 $ light internal load
Xst2 stb strobe vdd vss jd_inv wn=0.64 wp=1.28 $ sampler input and wire

* select load, registered so that it switches with the phases
Xld3 nq3 q4 st3 vdd vss jd_nor2
Xld5 nq5 q6 st5 vdd vss jd_nor2
Xlp load_pick load_pick_b vdd vss jd_inv wn=0.42 wp=0.84 $ static
Xlm3 st3 ldd load_pick_b load_pick vdd vss jd_tg
Xlm5 st5 ldd load_pick load_pick_b vdd vss jd_tg
Xs9 ldd ck reset_n qbd9 vdd vss jd_tspc
Xo16 qbd9 load vdd vss jd_inv wn=1 wp=2 $ retimer and tap mux load inputs

.ends johnson_divider

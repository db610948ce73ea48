# Fine path: which devices set the code spread under mismatch

Every tap reaches the interpolator through its own minimum tap buffer on a slow line node (dll_line_taps,
pfet 0.84/0.15 µm and nfet 0.42/0.15 µm) and its own pass gate (tap_mux, nfet 0.65/0.15 µm and pfet 1.3/0.15
µm). The loop locks tap 8 to tap 0 through the c copies, while mux A reads the a copies and mux B the b
copies. Over the ten CI samples at tt DNL is 0.16 to 0.34 LSB, and a further draw of ten seeds reached 0.46
LSB at the wrap step, so a 3σ figure sits close to the 0.5 LSB limit before the loop's static error is added
(design review, R47). The DNL budget allows each tap's path to the interpolator 5 ps at 3σ, which is about
1.7 ps at 1σ, and the cells 4 ps. To see which devices use up that budget, we shifted the threshold of one
device at a time by 1σ and read how far the code phases moved. This note covers only the rising edges of
clk_fine, because its fall will be taken from code c+8 in the next revision.

## Method

The deck is a private copy of the circuit part of the line and interpolator bench (benches/fine.sp at
637a3f8), with the circuits included from this revision. vctrl is held at 0.9305 V, near the tt lock point,
in band 0 at 640 MHz, and the muxes, interpolator and output driver drive 50 fF on clk_fine. The six selects
are DC sources at the code under test from time zero. Reset shows code 0, and the divider's first load
(around period 4) takes the held code, which we checked on the enable nets (na3 and nb3 high at code 6, na2
low). Each tran runs 18.6 periods with a 15 ps step ceiling, and the phases are the mean over the six rising
edges from period 12 to 18. The kit comes in with `.lib .../combined/sky130.lib.spice tt` (1.8 V, 27 °C), so
the devices carry no random mismatch of their own. One ngspice session a code loads the deck once and runs
the base case and then every offset in turn with `alter`, putting each device back to zero afterwards.

The offset goes on the instance delvto of the kit's inner device, for example
`alter @m.xline.xtaps3.xmpa.msky130_fd_pr__pfet_01v8[delvto] = -0.0165`. On a single nfet 0.42/0.15 and pfet
0.84/0.15 (build/sensitivity/check) delvto reads 0 at tt before the alter. Setting 55.5 mV on the nfet moved
its vth from 0.7751 to 0.8303 V, and ±16.5 mV on the pfet moved |vth| from 0.6261 to 0.6098 and 0.6424 V, so
the parameter takes effect. Note that a positive delvto makes a pfet stronger. Every offset here makes its
device weaker, that is +σ on an nfet and −σ on a pfet, and the session log prints the device's delvto before
and after each alter.

Sigma comes from the kit's own mismatch terms. The mismatch constants are in continuous/models_global.spice
(sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3 and sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-3), and
mismatch_factor is 1 in both the tt and tt_mm sections of combined/sky130.lib.spice. In
continuous/models_fet.spice the nfet's mismatch term sits inside swx_vth and is then multiplied by the
geometry factors (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(wl) + 0.999), while the pfet's is added after
them. With w and l in µm and mult = 1 this gives:

| device | w/l (µm) | σ of vth (mV) |
|---|---|---|
| tap buffer nfet (XMna, XMnb, XMnc) | 0.42/0.15 | 55.45 |
| tap buffer pfet (XMpa, XMpb, XMpc) | 0.84/0.15 | 16.50 |
| pass gate nfet (XMtg_a3n, XMtg_b3n) | 0.65/0.15 | 32.19 |
| pass gate pfet (XMtg_a3p, XMtg_b3p) | 1.3/0.15 | 13.26 |
| cell foot (XMfn) | 3.5/0.25 | 4.93 |
| cell head (XMhn) | 7/0.25 | 4.43 |
| cell inverter nfet (XMnn) | 1.5/0.15 | 14.13 |
| cell inverter pfet (XMpn) | 3/0.15 | 8.73 |
| interpolator nfet (XMn_a, XMn_b) | 0.5/0.3 | 20.85 |
| interpolator pfet (XMp_a, XMp_b) | 2/0.3 | 7.56 |

The geometry factors make the minimum nfet four times worse than its area alone would, which is why the tap
buffer's nfet has the largest sigma in the path.

All offsets are at tap 3. Code 6 reads tap 3 on both muxes (h = 0), code 5 reads it on mux B as the later
input, and code 7 on mux A as the earlier input. Tap 3 rises when on3 falls, so the cell devices are those
of side n of xcell3. An offset on the pfet of tap 6's unused a buffer moved clk_fine by less than 0.01 ps,
so the simulator's own noise between runs is well below every figure below.

## Results

The table gives the move of clk_fine's rising phase against clk_in for 1σ on each device alone, in ps. A
cell offset also moves taps 4 to 8, so the held vctrl leaves a loop error e (tap 8c less tap 0c less T) that
the closed loop would take out by moving code c back by c·e/16, as the fine bench does. The figure after the
slash is that corrected move. The last column is the largest of the three codes against the 1.7 ps per-path
budget.

| group | device | code 5 | code 6 | code 7 | largest / 1.7 ps |
|---|---|---|---|---|---|
| tap buffer a | pfet XMpa | | 3.79 | 4.68 | 2.8 |
| tap buffer a | nfet XMna | | −3.22 | −3.15 | 1.9 |
| tap buffer b | pfet XMpb | 2.80 | 3.80 | | 2.2 |
| tap buffer b | nfet XMnb | −2.72 | −3.19 | | 1.9 |
| pass gate of mux A | nfet XMtg_a3n | | 1.83 | 2.05 | 1.2 |
| pass gate of mux A | pfet XMtg_a3p | | 1.06 | 1.35 | 0.8 |
| pass gate of mux B | nfet XMtg_b3n | 1.63 | 1.85 | | 1.1 |
| pass gate of mux B | pfet XMtg_b3p | 0.67 | 1.07 | | 0.6 |
| cell 3, side n | foot XMfn | 2.82 / 2.03 | 6.73 / 5.78 | 4.51 / 3.42 | |
| cell 3, side n | inverter nfet XMnn | 1.18 / 0.75 | 2.91 / 2.39 | 2.08 / 1.46 | |
| cell 3, side n | head XMhn | −0.29 / −0.23 | −0.76 / −0.68 | −0.44 / −0.35 | |
| cell 3, side n | inverter pfet XMpn | −0.19 / −0.12 | −0.49 / −0.41 | −0.33 / −0.24 | |
| interpolator | nfet XMn_a | 7.06 | 5.46 | 7.20 | |
| interpolator | nfet XMn_b | 3.38 | 5.40 | 3.54 | |
| interpolator | pfet XMp_a | −0.25 | −0.21 | −0.24 | |
| interpolator | pfet XMp_b | −0.37 | −0.21 | −0.33 | |

Taking the four devices of one path as independent gives its 1σ spread on clk_fine:

| path | code 5 | code 6 | code 7 | at the mux output, code 6 |
|---|---|---|---|---|
| tap buffer a or b alone | 3.90 | 4.97 | 5.64 | 8.36 (out_a) |
| pass gate alone | 1.76 | 2.11 | 2.45 | 4.23 (out_a) |
| whole path (buffer and pass gate) | 4.28 | 5.40 | 6.15 | 9.38 (out_a) |

The whole path spreads by 4.3 to 6.2 ps at 1σ against the 1.7 ps it was given, so the per-tap paths alone
take about 0.19 LSB at 3σ at the worst code. The worst case is the earlier input of an h = 1 code (code 7
here), because the interpolator's output follows its earlier input more closely than its later one. The tap
buffer sets most of it, and its pfet and nfet count about equally, since the small sigma of the pfet is made
up by its larger effect per mV (0.28 against 0.06 ps/mV). The a and b copies are slow because each drives a
pass gate into the loading path and the interpolator. At code 6 tap3a crosses vdd/2 97 ps after tap3c, and
that slow edge is what makes the buffer sensitive. An offset on the lightly loaded c copy moves tap3c by
only 2.42 ps (pfet) and −0.33 ps (nfet).

The cells are over their own budget as well, which is 4 ps at 3σ or about 1.3 ps at 1σ. The foot alone moves
tap 3 by 5.54 ps at 1σ, tap 4 by 1.21 ps and tap 8 by 2.51 ps, while taps 0 to 2 stay put. Once the loop has
taken out the 2.51 ps, the spacing into tap 3 grows by about 5.3 ps and the next one shrinks by about 4.6
ps, so one weak foot gives a pair of steps of opposite sign. The inverter nfet does the same at about 40% of
that. The head and the inverter pfet carry the other edge and hardly matter here. A cell's 1σ spread on its
tap, about 6 ps, is of the same size as a path's, and every one of the eight cells has its own.

The two interpolator nfets move every code by similar amounts, but not equally. Per σ of XMn_a the odd codes
move 1.60 to 1.74 ps more than code 6, and per σ of XMn_b 1.86 to 2.02 ps less, so together they shift every
h = 1 code against its h = 0 neighbours by about 2.6 ps at 1σ. The same offset appears at every odd code, so
it is a midpoint error in the interpolator's budget rather than a per-tap one. The interpolator's pfets
carry the falling edge and do not matter here.

## The c copy and the a and b copies

The loop holds tap 8c less tap 0c at T, while code 0 mixes tap 0a and tap 8b. At 1σ of each device an a or b
copy moves by 5.18 ps (pfet) and −5.36 ps (nfet) on its tap node, and a c copy by 2.42 and −0.33 ps. The a
copy against the c copy of one tap therefore differs by 7.8 ps at 1σ on the tap nodes, which comes to about
5 ps on clk_fine at an h = 0 code from the a copy's buffer alone. The loop sees only the c copies, so
nothing corrects that difference. If taps 0 and 8 have the same devices as tap 3, their c copies also disagree with each
other by 3.5 ps at 1σ, which the loop spreads over the line as a static error.

## Wider tap buffers and pass gates

To see what a larger path costs, we ran the same deck with the a and b tap buffers and two of the three
dummies on op widened, and with all 18 pass gates widened, junction areas scaled with the width. The c
buffer and the third dummy stayed minimum, so each line output sees the same load on both sides. Sigma was
taken for the new widths, and the offsets were on tap 3's path A at code 6. vctrl stayed at 0.9305 V, where
the wider line is longer than T, so its nodes are slower than at its own lock point and these spreads are
slightly pessimistic.

| tap buffers a, b (pfet/nfet, µm) | pass gates (nfet/pfet, µm) | σ buffer pfet, nfet (mV) | σ pass nfet, pfet (mV) | buffer pfet, nfet (ps) | pass nfet, pfet (ps) | path at code 6 (ps) | tap 8c less tap 0c less T (ps) | run |
|---|---|---|---|---|---|---|---|---|
| 0.84/0.42 (as drawn) | 0.65/1.3 | 16.5, 55.5 | 32.2, 13.3 | 3.79, −3.22 | 1.83, 1.06 | 5.40 | 1.2 | build/sensitivity/code6 |
| 1.26/0.63 | 1.3/2.6 | 13.5, 33.4 | 16.0, 9.4 | 2.69, −0.94 | 0.64, 0.46 | 2.96 | 134 | build/sensitivity/sized3_code6 |
| 1.68/0.84 | 1.3/2.6 | 11.7, 24.3 | 16.0, 9.4 | 1.91, −0.29 | 0.61, 0.45 | 2.08 | 263 | build/sensitivity/sized2_code6 |
| 2.52/1.26 | 1.3/2.6 | 9.5, 16.5 | 16.0, 9.4 | 1.22, −0.16 | 0.53, 0.43 | 1.41 | 504 | build/sensitivity/sized_code6 |

The spread falls much faster than the sigmas do, because a stronger buffer gives the loaded tap node a
faster edge and so less time for the offset to act. The buffer's nfet almost drops out. Doubling the pass
gates and widening the a and b buffers by half brings the path at code 6 to 2.96 ps, and doubling both
brings it to 2.08 ps. The earlier input of an h = 1 code was 14% worse than code 6 in the drawn sizes, which
would put code 7 near 3.4 and 2.4 ps. So the 3 ps aim at every code needs about twice the drawn widths
(buffer pfet 1.68 µm and nfet 0.84 µm, pass gate nfet 1.3 µm and pfet 2.6 µm), and the 1.7 ps budget about
three times the buffer.

The price is the load on the line. Driving a buffer pair's gate through a full 80 ps swing into 12 fF takes
2.90 fC for the drawn size and 8.57 fC for three times its width (build/sensitivity/caps), that is 1.61 and
4.76 fF. Widening the a and b buffers and two dummies therefore adds about 1.6, 3.2 and 6.3 fF (one and a
half, two and three times the width, the first two scaled from these) to every line output, against about 22
fF in all. Only gates are added there, because the buffers' drains and the pass gates' junctions sit on the
tap and mux nodes and not on the line. At the held vctrl the line grew from T + 1.2 ps to T + 134 ps (9%), T
+ 263 ps (17%) and T + 504 ps (32%), and tap 0c itself moved 20, 40 and 73 ps later. The loop would take
this back by raising vctrl, about 0.04, 0.08 and 0.16 V at the line's slope of about two periods per volt,
and every band's top frequency drops by about as much as the delay grew. The tt and ss line benches give 997
and 878 MHz for range_640 now, so a line 17% slower, as with twice the width, leaves roughly 850 and 750
MHz. That ss figure is under the 800 MHz (1.25 times 640 MHz) that the drawn line must keep for extraction
(design review, R24), so the widening must be paid for elsewhere in the line, for example with larger cell
currents or lighter band loads.

The c copy shows another way out. With only its gate load and wire it moves by 2.44 ps at 1σ of both its
devices, against 7.45 ps for the a copy on the same tap with the same devices. The loaded a and b copies are
sensitive because of their slow edge. A restoring stage behind each mux, which takes the loading path and
the interpolator off the pass-gate node (design review, R43), shortens that edge too, so the per-path spread
should be read again on that circuit before the buffers are widened.

## Linearity

We ran five of the offsets again with the opposite sign at code 6 (build/sensitivity/sign_code6):

| device | weaker by 1σ | stronger by 1σ |
|---|---|---|
| tap buffer a pfet XMpa | 3.79 | −3.55 |
| tap buffer a nfet XMna | −3.22 | 2.42 |
| pass gate nfet XMtg_a3n | 1.83 | −1.88 |
| cell foot XMfn | 6.73 | −6.19 |
| interpolator nfet XMn_a | 5.46 | −5.30 |

Most moves are linear within 9%. The tap buffer's nfet is not, and it moves the code 25% less when it is
made stronger, so the weaker-direction figures used above overstate its share a little. The figures in the
tables are the weaker direction, which is the larger one for every device tried except the pass gate's nfet,
where the two differ by 0.05 ps.

## Runs

Every run is a private deck at tt (1.8 V, 27 °C) with the schematic, band 0, 640 MHz and vctrl held at
0.9305 V, built by build/sensitivity/make_deck.py and read by build/sensitivity/read_runs.py.

| folder | corner | what | figure |
|---|---|---|---|
| build/sensitivity/check | tt | delvto alter on one nfet 0.42/0.15 and one pfet 0.84/0.15 | vth +55.2 mV for +55.5 mV, \|vth\| −16.3 and +16.3 mV for ±16.5 mV |
| build/sensitivity/probe | tt | code 6 base, 31 ps ceiling, edges 12 to 16 | clk_fine 74.18 ps after clk_in, spread 1.41 ps over four edges |
| build/sensitivity/code6 | tt | code 6, base and 19 offsets (15 ps ceiling) | base 72.69 ps, loop error 1.18 ps, moves in the tables above |
| build/sensitivity/code5 | tt | code 5, base and 12 offsets | base 1529.45 ps, loop error 1.10 ps |
| build/sensitivity/code7 | tt | code 7, base and 12 offsets | base 161.39 ps, loop error 1.04 ps |
| build/sensitivity/sign_code6 | tt | code 6, base and five offsets of the stronger sign | moves in the linearity table |
| build/sensitivity/sized3_code6 | tt | code 6, buffers a and b and two dummies 1.5 times, pass gates twice (private copies in sized3) | path 2.96 ps, line T + 134 ps |
| build/sensitivity/sized2_code6 | tt | code 6, buffers a and b and two dummies twice, pass gates twice (sized2) | path 2.08 ps, line T + 263 ps |
| build/sensitivity/sized_code6 | tt | code 6, buffers a and b and two dummies three times, pass gates twice (sized) | path 1.41 ps, line T + 504 ps, cell foot 7.98 ps |
| build/sensitivity/caps | tt | gate charge of one buffer pair, drawn and three times wider, 80 ps input into 12 fF | 1.61 and 4.76 fF |

## Not run

Only tt was run, at one held vctrl near the lock point, with offsets at tap 3 alone and one device at a
time. We ran no ss, ff or cold crossing, no other tap, no combined offsets and no mismatch samples, so no 3σ
DNL or duty over samples is given here. The falling edge and the duty were not read. The cross-coupled pair,
the replica cell, ref_buffer, the mux's loading gates and the output driver were not offset.
The widened sizes were run only as private copies at the same held vctrl, not at their own lock point, and
not in the line bench, so range_640 and the tap spacing with them are not known. No circuit was changed.

# Line tap buffers: one buffer a tap, and a shared tap stage

Each tap of dll_line drives three minimum buffers (a for muxes A and A8, b for B and B8, c for the PFD,
sampler and divider). The note "Fine path: which devices set the code spread under mismatch" found that
these buffers take most of each tap's share of the DNL budget (about 1.7 ps at 1σ), and that the c copies
the loop locks differ from the a and b copies the muxes read. We tried two ways out at tt. The first, one
buffer a tap with the three buffers' total width, cuts the mismatch but makes every tap's delay depend on
how many muxes have it selected, by about 28 ps a mux, so it is not adopted. The second keeps the three
copies behind two shared stages. It cuts the mismatch and keeps the loads fixed in the private deck, but it
has not been through the line or fine bench, so it is not in the circuit either. The circuits are
unchanged by this note, and the drawn slice (layout/) still has the three minimum buffers.

## Method

The deck is the method of the sensitivity note on today's circuits (restoring stages, A8 and B8, edge
combiner): the circuit part of the line and interpolator bench with the selects held at one code, vctrl
held at 0.9305 V in band 0 at 640 MHz, tt (1.8 V, 27 °C), 18.6 periods with a 15 ps ceiling, and clk_fine's
rising phase against clk_in averaged over periods 12 to 18. A 1σ threshold offset goes on one device at a
time through delvto, each making its device weaker, and the session log prints delvto before and after.
The loop error e is tap 8 less tap 0 less T on the taps the PFD reads, and a move corrected by c·e/16 is
what the closed loop would leave. Sigma follows the kit's formulas as in that note:

| device | w/l (µm) | σ of vth (mV) |
|---|---|---|
| minimum buffer nfet, pfet | 0.42/0.15, 0.84/0.15 | 55.45, 16.50 |
| merged buffer or shared stage nfet, pfet | 1.26/0.15, 2.52/0.15 | 16.45, 9.52 |
| output stage of the shared design, nfet, pfet | 0.84/0.15, 1.68/0.15 | 24.33, 11.67 |
| pass gate nfet, pfet | 0.65/0.15, 1.3/0.15 | 32.19, 13.26 |

All offsets are at tap 3. Code 6 reads tap 3 on both muxes, code 5 on mux B and code 7 on mux A.

## One buffer a tap

Each tap got one inverter of 2.52/1.26 µm on `on` and one dummy of the same size on `op`, so the line
nodes carry the same gate as before. The PFD, sampler, divider and all four muxes hang on the one tap, and
its wire estimate became 7 fF (9 fF on taps 0, 6 and 8). The mismatch falls as hoped and the loop now locks
the very edges the muxes read. The trouble is the load. An on pass gate hangs the mux node and its restoring
stage on the tap, and the number of on gates a tap carries now changes with the code. At code 6 tap 3
carries A and B, at code 7 only A, and tap 8 carries B8 at code 7 and nothing at code 6.

| tap, code | on muxes on the tap | tap phase (ps) | 20 to 80% rise (ps) |
|---|---|---|---|
| tap 3, code 2 | none | 1137.4 | |
| tap 3, code 5 | B | 1164.5 | |
| tap 3, code 7 | A | 1160.9 | 118 |
| tap 3, code 6 | A and B | 1190.4 | 159 |
| tap 4, code 6 | none | | 91 |

Each on mux adds about 23 to 30 ps to a tap. At clk_fine the codes 5, 6 and 7 land at 350.3, 499.2 and
529.7 ps (corrected), so the steps are 149.0 and 30.5 ps against 97.7 ps, a DNL of about 0.7 LSB before any
mismatch. The even codes take both mux loads on one tap, and the restoring stage's high input threshold
makes the slower edge count for more at clk_fine than at vdd/2. With the old buffers the line gave a step
of 99.5 ps there, because each copy carries exactly one on mux whenever it is read.

The loop sees the same effect on taps 0 and 8. A walk from code 0 to 1 to 2 with vctrl held gave a loop
error of −2.1 ps at code 0 (A on tap 0, B on tap 8), −29.4 ps at code 1 (A on tap 0 only) and −0.9 to −2.1 ps
at code 2. So the closed loop would move its lock point by about 29 ps at codes 1 and 9 and by as much the
other way at codes 7 and 15 (tap 8 loaded by B or B8 alone), which moves those codes by up to 7/16 of it.

The select changes do kick the PFD's inputs now, but only a little. When B's gate left tap 8 (13.12 T) the
low tap moved by −7.3 mV, and when A's gate left tap 0 (21.12 T) by −6.4 mV, against the cycle before. Both
came about 0.25 T before the tap's next rise, and the PFD's input inverters moved by 0.6 and 0.4 mV.

## Two shared stages and three output copies

To keep the loads fixed, each tap got a first stage of 2.52/1.26 µm on `on` (the old total width), a second
shared stage of the same size, and then three output inverters of 1.68/0.84 µm for a, b and c, so the taps
still rise with clk_in. The dummy on `op` is the first stage again, loaded by a copy of the second stage.
The output stages see a fast edge and do not load the line, and every copy carries the same loads as before,
so the loop's copy and the muxes' copies differ only by the output stages' own offsets.

## Results

The 1σ moves of clk_fine in ps. A dash means the device does not exist in that design, and an empty cell
that it was not run. For the c copy and the loop side the move of the tap node is given in parentheses.

| device | three buffers, code 6 | code 7 | one buffer, code 5 | code 6 | code 7 | shared stages, code 6 | code 7 |
|---|---|---|---|---|---|---|---|
| tap 3 buffer a pfet, or the one buffer's | 2.55 | 2.27 | 0.96 | 2.45 | 0.89 | 1.01 | 0.88 |
| tap 3 buffer a nfet, or the one buffer's | −0.73 | −0.45 | −0.10 | −0.23 | −0.10 | −0.04 | |
| tap 3 shared first stage pfet, nfet | — | — | — | — | — | 1.11, −0.36 | |
| tap 3 buffer c pfet (tap 3c) | −0.06 (2.41) | | — | — | — | −0.02 (0.64) | |
| tap 3 buffer c nfet (tap 3c) | −0.09 (−0.31) | | — | — | — | −0.02 (0.00) | |
| pass gate nfet XMtg_a3n | 1.02 | | | 0.98 | | | |
| pass gate pfet XMtg_a3p | | | | 0.58 | | | |
| pass gate nfet XMtg_b3n | | | | 0.98 | | | |
| tap 8 pfet, loop error (e) | | | | −0.53 (e +1.41) | | | |

Taking the b devices and the B pass gate's pfet equal to their a counterparts, and the devices as
independent, tap 3's own devices spread code 6 at 1σ by:

| design | buffers | pass gates | whole path | loop copy against mux copy on a tap node |
|---|---|---|---|---|
| three minimum buffers | 3.75 | 1.66 | 4.10 | 4.90 |
| one buffer a tap | 2.46 | 1.61 | 2.94 | 0 |
| two shared stages and three copies | 1.84 (second stage not offset) | 1.61 | 2.45 | 1.48 |

Against the 1.7 ps per path none of them meets the budget at code 6, and the pass gates alone take 1.6 ps.
The shared stages come closest to the 3 ps aim of the whole path and keep the code steps at 97.4 ps from code
6 to 7 (corrected), so they are the next candidate. The restoring stage already made the old copies less
sensitive than in the sensitivity note (2.55 against 3.79 ps for the a pfet), because the a copy's edge is
faster now.

The shared design costs power, which is not measured yet. Each tap switches two more stages of about
5 fF of gate and junction each at 640 MHz, which we estimate at about 0.2 mW for the nine taps. The held
loop error was −7.5 ps against −0.1 ps for the old buffers, so its lock point differs slightly, and the
line bench has not yet shown its tap spacing or top speed. Note that the private deck had no wire estimate
on the dummy's output, which the candidate circuit now gives 1 fF like the first stage's.

## Runs

Every run is a private deck at tt with the schematic, band 0, 640 MHz and vctrl held at 0.9305 V, built by
build/tapmerge/sens/make_deck.py (make_walk.py for the walk) and read by build/tapmerge/sens/read_runs.py.

| folder | design | what | figure |
|---|---|---|---|
| build/tapmerge/sens/probe3 | three buffers | code 6 base | clk_fine 578.41 ps, e −0.10 ps |
| build/tapmerge/sens/t_code6 | three buffers | code 6, five offsets | as in the tables |
| build/tapmerge/sens/t_code7 | three buffers | code 7, two offsets | base 677.77 ps, e −0.39 ps |
| build/tapmerge/sens/m_code6 | one buffer | code 6, six offsets | base 497.95 ps, e −3.34 ps |
| build/tapmerge/sens/m_code5 | one buffer | code 5, two offsets | base 349.27 ps, e −3.15 ps |
| build/tapmerge/sens/m_code7 | one buffer | code 7, two offsets | base 541.24 ps, e 26.31 ps |
| build/tapmerge/sens/m_code2 | one buffer | code 2 base | tap 3 at 1137.37 ps, e −2.57 ps |
| build/tapmerge/sens/walk | one buffer | codes 0, 1, 2 in 24 periods | e −2.1, −29.4, −0.9 to −2.1 ps, kicks −7.3 and −6.4 mV |
| build/tapmerge/sens/s_code6 | shared stages | code 6, six offsets | base 507.39 ps, e −7.45 ps |
| build/tapmerge/sens/s_code7 | shared stages | code 7, one offset | base 604.47 ps, e −7.16 ps |

With one buffer a tap wired through the core, every deck and the bench sources (build/tapmerge/merge.patch),
`make -s all` built and `build/bin/meas_tests build/tests` passed 628 tests. That change was then taken out
again. A line bench at tt on the unchanged tree (build/tapmerge/line_base_tt) exited with 1 after its bias
sweep, because the bench binary had not been rebuilt after that change was taken out and still read the
merged tap columns, so it gives no figure.

## Not run

Only tt was run, at one held vctrl, with offsets at tap 3 alone and one device at a time. The line bench,
the fine bench and the loop bench were not run on either design, so range_640, tap_spacing at the corners
and the cold crossing, DNL at the loop's own lock point, power and the mismatch samples are not known. The
shared design's second stage, its b copies and its pass gates were not offset, and the falling edge and the
duty were not read.

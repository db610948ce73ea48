# Line: keepers on the band plates

Every band capacitor in dll_line_cell has its bottom plate (s0p to s2p on op, s0n to s2n on on) on an nfet
switch to vss. In the bands not chosen that switch is off, and without a keeper nothing else touches the
plate, so its level is whatever the operating point search or the leakage leaves there (note "Line and
interpolator bench: the band plates in the operating point"). Two keepers have been tried. The second, a
pseudo-resistor from each plate to the output it faces, held every line row, but it was taken out again
after a CI run with it lost the 320 MHz lock at ff (see "Where it stands"), so the line's plates still
float and the fine bench holds them at 0 V.

## Attempt 1: gated pfet to the output

We tried a minimum pfet keeper on each plate to the output it faces, gated by the same band bit as its
switch. It gives every off plate a defined level, but it costs the line about 11% of its band 0 speed at
the top of the window (f_max at ss from 878 to 784 MHz) and takes tap_spacing at ff to 8.79 ps against 8,
so it was not adopted. The keeper's time constant with the plate is tens of ps, not the many periods that
a weak keeper should have, and no gated device we tried was both slow and light.

| device | drain | gate | source | body | size (um) | junctions |
|---|---|---|---|---|---|---|
| XMk0p, XMk1p, XMk2p | s0p, s1p, s2p | band0, band1, band2 | op | vdd | w=0.42 l=0.15 | ad=as=0.1218, pd=ps=1.42 |
| XMk0n, XMk1n, XMk2n | s0n, s1n, s2n | band0, band1, band2 | on | vdd | w=0.42 l=0.15 | ad=as=0.1218, pd=ps=1.42 |

### Operation

With its band bit high, a keeper's gate is at vdd and neither of its terminals goes above vdd, so it is off.
The switch holds the plate at vss and the capacitor loads the output as before.

With the band bit low, the keeper turns on whenever the output is more than a threshold above ground and
pulls the plate up to the output. Below that the keeper is off and the plate follows the output through
the MIM. So an off plate swings with its output, a little short of it at the bottom, and the MIM holds no
charge worth speaking of. At tt in band 0 (640 MHz grid deck at vctrl = 0.9 V, private run
build/plates/priv/k1_b0, cell 4) the operating point puts the plate at 0.21 V when its output is low and at
1.80 V when it is high, and in the transient both sides swing from 0.24 to 1.84 V from the first cycle on,
with no drift over 40 ns. No junction is forward biased and no gate oxide sees more than vdd. The plate levels have been read at tt only.

Note that the keeper is not slow. Its on resistance is a few kOhm, so its time constant with the plate is
tens of ps. We tried to make it many periods long and could not do it with a gated device. For a keeper in
strong inversion the resistance grows with L/W and the inverted channel, which moves with the output, grows
with W*L. A pfet of 0.42/20 um should be about 1 MOhm, which is still only a few periods with XC2, and its channel
(about 70 fF) stalled the line. The minimum device costs least. Its channel and junction are load on the
output, and that is what moves the line's speed below.

### Attempts

All on the line bench's deck at tt, band 0 and band 7, vctrl = 0.9 V, with a clock of 3.125 ns (band 0) or
6.25 ns (band 7), read on the rising edge from tap0a to tap8a once settled (build/plates/priv).

| keeper | band 0 (ps) | band 7 (ps) | off plates |
|---|---|---|---|
| none (present line) | 1664.1 | 3274.2 | plate facing a high output pushed to -0.73 V, drifting |
| pfet 0.42/0.15, gate on the band bit | 1870.8 | 3342.4 | 0.24 to 1.84 V on both sides from the start |
| pfet 0.42/20, gate on the band bit | line stalls | 3342.9 | |
| pfet 0.42/0.15, gate on vdd | 1780.6 | 3342.4 | plate facing a low output starts at 0.89 V and swings to 2.3 V |
| pfet_01v8_lvt 0.42/0.35, gate on vdd | 1770.7 | | as above, to 2.2 V |

The ungated keepers lean on leakage alone. A pfet with its gate at vdd only leaks when its source is near
vdd, so with the output low the plate settles where the junction and switch leakages meet (about 0.89 V
at tt), and then it rides up above vdd once the line runs. So leakage is not a defined level, either in
silicon or in the simulator, where gmin is of the same size.

### Results

The line bench was run with the keepers at every corner and in the cold slow crossing, one deck at a time
(`MAADLL_WORKERS=1 signoff sim signoff/maadll.toml line --corner tt --out build/plates/tt`, and likewise ss,
ff and `--corner ss --at temp=-40` into build/plates/ss_cold), all on the schematic. The present line at tt
is build/plates/base_tt. At ss and ff the present figures are those of the datasheet (CI run on 7c2337c), and in the crossing those
of the note "Line bench as parallel short runs".

| figure | limit | tt now | tt keepers | ss now | ss keepers | ff now | ff keepers | ss -40 C now | ss -40 C keepers |
|---|---|---|---|---|---|---|---|---|---|
| f_max_mhz | at least 640 | 997.2 | 891.4 | 878 | 784.1 | 1073 | 960.5 | 810 | 730.8 |
| f_min_mhz | at most 320 | 72.9 | 71.3 | 97.9 | 95.9 | 34.0 | 32.9 | 5.85 | 5.73 |
| overlap_pct | at least 10 | 98.2 | 98.1 | 95.6 | 96.0 | 99.5 | 99.3 | 99.8 | 99.8 |
| tap_spacing_diff_rise_ps | at most 8 | 5.74 | 4.80 | 7.9 | 6.19 | 6.7 | 8.79 | 29.9 | 26.3 |
| 640 MHz lock point in band 0 (V) | | 0.929 | 1.001 | | 1.027 | | 1.020 | 1.07 | 1.166 |

The keepers slow the line in band 0, where all six are on, by about 12% at the top of the vctrl range. In
band 7 they are off and only their junctions and overlaps load the outputs, which costs about 2%. At the
bottom of the range band 0 got faster, because the present line's plates facing a high output clamp below
ground and load it there. The line delays below are read from tap0a to tap8a on the bench's own grid decks.
At ss, ff and the crossing the present line was rerun on the same decks with the keepers taken out
(build/plates/base_ss, base_ff and base_ss_cold).

| corner | band | vctrl (V) | present line (ps) | with keepers (ps) | change |
|---|---|---|---|---|---|
| tt | 0 | 0.5 | 7923.4 | 7534.2 | -4.9% |
| tt | 0 | 0.9 | 1643.6 | 1838.1 | +11.8% |
| tt | 0 | 1.3 | 1002.8 | 1121.8 | +11.9% |
| tt | 7 | 0.5 | 13715.6 | 14019.3 | +2.2% |
| tt | 7 | 0.9 | 3166.2 | 3230.3 | +2.0% |
| tt | 7 | 1.3 | 1911.0 | 1950.3 | +2.1% |
| ss | 0 | 0.5 | 5547.3 | 5040.8 | -9.1% |
| ss | 0 | 0.9 | 1656.5 | 1808.7 | +9.2% |
| ss | 0 | 1.3 | 1153.9 | 1275.4 | +10.5% |
| ss | 7 | 0.5 | 10705.0 | 10430.3 | -2.6% |
| ss | 7 | 0.9 | 3492.0 | 3463.8 | -0.8% |
| ss | 7 | 1.3 | 2413.7 | 2427.0 | +0.6% |
| ff | 0 | 0.5 | 17980.6 | 18315.3 | +1.9% |
| ff | 0 | 0.9 | 1761.9 | 2024.4 | +14.9% |
| ff | 0 | 1.3 | 919.7 | 1041.2 | +13.2% |
| ff | 7 | 0.5 | 27638.4 | 30354.4 | +9.8% |
| ff | 7 | 0.9 | 3088.4 | 3252.6 | +5.3% |
| ff | 7 | 1.3 | 1610.6 | 1667.9 | +3.6% |
| ss -40 C | 0 | 0.5 | 92027.3 | 78181.1 | -15.0% |
| ss -40 C | 0 | 0.9 | 2194.0 | 2386.1 | +8.8% |
| ss -40 C | 0 | 1.3 | 1242.9 | 1368.3 | +10.1% |
| ss -40 C | 7 | 0.5 | 178784.8 | 174478.4 | -2.4% |
| ss -40 C | 7 | 0.9 | 4722.3 | 4716.0 | -0.1% |
| ss -40 C | 7 | 1.3 | 2711.1 | 2743.6 | +1.2% |

Our reruns of the present line on these decks give f_max_mhz 866.6, 1087.3 and 804.6 and f_min_mhz 93.4,
36.2 and 5.59 at ss, ff and ss -40 C, a little off the figures in the table above. The floating plates'
operating point may be the cause, but we have not checked it.

tap_spacing misses at ff (8.79 ps). The short spacing is tap 0 to tap 1, 190.3 ps against 199.1 ps for tap
1 to tap 2 (lock640_mid, settled cycles 187 to 192 ps against 198 to 200 ps), which is the alternation that
ref_buffer's skew between ref_p and ref_n (12.4 ps there) starts. The heavier band 0 load puts the 640 MHz
lock point at a higher vctrl, and the cells pull the two chains together less well there. In the cold
crossing tap_spacing still misses (26.3 ps against 29.9 ps before) for the skew of ref_buffer, which is
19.1 ps there.

The line and interpolator bench was run once at tt with the keepers and without the plates' `.ic`
(`MAADLL_WORKERS=1 signoff sim signoff/maadll.toml fine --corner tt --samples 0 --out build/plates/fine_tt`,
1582 s of CPU). The present figures are those of the datasheet.

| figure | present, tt | keepers, tt |
|---|---|---|
| band and lock point at 640 MHz | band 0 | band 0, 1.0024 V |
| band and lock point at 320 MHz | band 6 | band 5, 0.8702 V |
| DNL / INL at 640 MHz (LSB) | 0.094 / 0.129 | 0.096 / 0.126 |
| duty at 640 MHz (%) | 46.95 to 48.17 | 47.01 to 47.62 |
| DNL / INL at 320 MHz (LSB) | 0.095 / 0.121 | 0.114 / 0.124 |
| duty at 320 MHz (%) | 48.19 to 49.61 | 48.03 to 49.50 |
| fine_lock_hold / fine_lock_hold_half (ps) | 0.72 / 1.63 | 0.45 / 1.43 |

The other fine rows are met at tt. duty_centre (47.0%) and fine_lock_hold_half (1.43 ps) miss, as they did
in CI, and both are already pending.

## Attempt 2: pseudo-resistor to the output

Each plate had two pfet_01v8_lvt devices (0.42/0.35 um, the shortest lvt pfet) in series to the
output it faces, back to back, with both gates and both bodies on their shared middle node (k0p to k2p and
k0n to k2n, each pair in an nwell of its own). Whatever the sign of the voltage across the pair, one device
has zero gate drive, so the pair passes only that device's leakage. We tied it to the output rather than to
a mid-rail level because the line bench reads its delays in the first few cycles after the operating
point. A plate held at mid-rail in the operating point starts 0.9 V away from where its output leaves it, and
the first edge then pushes it a diode drop outside the rails. On the output, the plate starts at the
output's own level, and because the MIM carries almost no charge, the plate's mean follows the output's
mean (mid-rail) with no settling. The line needs no new port.

| device | one side | gate and body | other side | size (um) | junctions |
|---|---|---|---|---|---|
| XMr0p, XMr1p, XMr2p | s0p, s1p, s2p | k0p, k1p, k2p | k0p, k1p, k2p | w=0.42 l=0.35, lvt | ad=as=0.1218, pd=ps=1.42 |
| XMq0p, XMq1p, XMq2p | op | k0p, k1p, k2p | k0p, k1p, k2p | w=0.42 l=0.35, lvt | ad=as=0.1218, pd=ps=1.42 |
| XMr0n to XMr2n, XMq0n to XMq2n | as above on s0n to s2n and on | k0n, k1n, k2n | k0n, k1n, k2n | as above | as above |

A first try with pfet_01v8 at 0.42/0.15 um and the bodies on vdd did not work (private runs build/priv/a1,
a1_ff and a1_cold). With the reverse-biased junctions to vdd leaking into the plate and the body effect
cutting the channel's leakage, the operating point left the plates of low outputs near 0.96 V, and the
plates then rode up to 2.3 to 2.7 V, forward-biasing their junctions to the nwell.

### Leakage and time constant

One pair with its plate at 0 V and its output at vdd, as in a chosen band with a high output, passes the
currents below (private runs build/priv/leak, leak_ff and leak_cold). The off switch reads 1.7 to 2.0 pA at
every corner, which is the simulator's gmin across the supply and not the device.

| corner | pair, vdd across | pair, 0.2 V across |
|---|---|---|
| tt | 3.3 nA | 0.60 nA |
| ss | 2.6 nA | 0.61 nA |
| ff | 1.8 nA | 0.26 nA |
| ss -40 C | 1.8 pA | 0.18 pA |

All 54 pairs together pass at most 0.18 uA, against 1.3 mW for the line. Near zero volts a pair at tt is
about 10 MOhm, so its time constant with a plate of 2.6 to 10 fF is 30 to 100 ns, or 10 to 30 periods at
640 MHz. At ss -40 C the pair's leakage is at the level of gmin, which then sets the operating point of a
plate whose output is high (see below).

### Plate levels

Read on cell 4 of the line bench's deck, band 0 (all plates off), vctrl = 0.9 V, a 3.125 ns clock and a 30
ns transient (private runs build/priv/a2 for tt and ss, a2_ff and a2_cold). op4 is low and on4 is high at
the operating point. The means are over 20 to 30 ns, with the output's own mean beside them.

| corner | op side plates, operating point | op side swing, mean (op4) | on side plates, operating point | on side swing, mean (on4) |
|---|---|---|---|---|
| tt | 0 V | -0.02 to 1.74 V, 0.81 to 0.85 V (0.90) | 1.80 V | 0.08 to 1.84 V, 0.91 to 0.95 V (0.86) |
| ss | 0 V | -0.02 to 1.67 V, 0.78 to 0.81 V (0.86) | 1.71 V | 0.06 to 1.75 V, 0.87 to 0.90 V (0.83) |
| ff | 0 V | -0.01 to 1.81 V, 0.82 to 0.87 V (0.93) | 1.89 V | 0.10 to 1.92 V, 0.97 to 1.02 V (0.92) |
| ss -40 C | 0 V | -0.02 to 1.67 V, 0.72 to 0.75 V (0.79) | 0.86 V | -0.67 to 1.16 V, 0.26 to 0.30 V (0.84) |

At tt, ss and ff every plate starts at its output's level and stays inside the rails from the first cycle
on, and its mean stays within about 0.1 V of its output's mean in every window. No switch junction is
forward biased by more than 20 mV. The pairs' middle nodes were not read. At ss -40 C the plates on the
low side behave the same way. On the high side the pair's leakage is below gmin, so the operating point leaves those plates at vdd/2. The first fall
then pushes them to -0.67 V, where the switch's junction clamps them, much as in the line without keepers.
Their mean is still rising at 30 ns (0.26 to 0.30 V), and through a pair of about a teraohm it would take
seconds to reach mid-rail. Neither device we tried is both weak at the warm corners and well above gmin
at ss -40 C.

### Line bench

The line bench was run with the keepers and with no `.ic` on the plates (the line bench's own deck sets
none), all on the schematic: `MAADLL_WORKERS=2 signoff sim signoff/maadll.toml line --corner tt --out
build/plates2/tt`, and likewise ss and ff with `-j 1`. The ss run also ran the cold crossing (row
tap_spacing_cold, folder build/plates2/ss, ss_temp_-40). The line without keepers was rerun at tt only
(build/plates2/base_tt, a private configuration with the schematics of the commit before the keepers). At
ss, ff and ss -40 C the figures without keepers are those of the note "Tap spacing and the lag the line wants
from ref_buffer" (runs under build/refbuf2, one a corner). Its line deck had lighter tap loads than today's,
and its tt figures are 0.5 ps off ours on the rising spacing.

| figure | limit | tt before | tt keepers | ss before | ss keepers | ff before | ff keepers | ss -40 C before | ss -40 C keepers |
|---|---|---|---|---|---|---|---|---|---|
| f_max_mhz | at least 640 | 996.0 | 1000.4 | 879.2 | 883.7 | 1069.4 | 1073.2 | 814.3 | 814.6 |
| f_min_mhz | at most 320 | 72.77 | 71.76 | 97.83 | 96.56 | 33.59 | 33.12 | 5.90 | 5.83 |
| overlap_pct | at least 10 | 98.2 | 97.7 | 95.6 | 94.3 | 99.5 | 99.4 | 99.7 | 99.7 |
| tap_spacing_diff_rise_ps | at most 8 | 3.79 | 3.88 | 3.29 | 3.64 | 4.21 | 4.44 | 5.25 | 5.14 |
| tap_spacing_diff_fall_ps | | 5.50 | 4.35 | 5.25 | 5.95 | 11.37 | 10.33 | 7.01 | 7.21 |
| lock640_b0_v (V) | | 0.930 | 0.926 | | 0.921 | | 0.964 | | 1.075 |

Every line row is met at every corner. f_max, f_min and overlap are within 1.5% of the line without
keepers, and the rising spacing within 0.35 ps. The two tt runs, on the same deck, show what the keepers do
to the delays. Band 0 at the top of the window is
0.4% faster (999.6 against 1004.0 ps) and band 7 1.0% slower (1928.7 against 1910.8 ps), where the pairs'
junctions on the outputs are the only load they add. At the bottom of band 0 the line is 17% faster
(6631.5 against 7968.3 ps), because the plates facing a high output no longer clamp below ground and load
it there. Line power at the 640 MHz lock point is 1301.4 against 1305.3 uW.

### Not done

The interpolators' band plates have not been given keepers, and the line and interpolator bench, which
loses its `.ic` on the line's plates with this change, has not been run with the keepers. Both wait on a
run of that bench (about 30 min at tt).

## Where it stands

The keepers of attempt 2 went into the clean-clone CI run on aa01dfd, with the line and interpolator
bench's .ic on the line's plates taken out. Every line row held there (range_640 883.7 MHz at ss,
tap_spacing 3.6 to 4.4 ps, tap_spacing_cold 5.14 ps), and at tt the loop's static error read 1.8 ps against 5.3 ps
and model_phase_step 9.3% against 23.0%. That static error is read on a loop still settling, since its
20-cycle mean still moved by 2.4 ps. At ff, however, the 320 MHz loop lost its lock. It held within
10 ps from cycle 30 to 54, then vctrl fell by 50 mV within one cycle at cycle 55, the error reached +447 ps,
and the loop came back only by cycle 72, so lock_half_rate read 0. The same run missed midpoint_half at ff
(10.401 ps against 10). It also carried the fine bench's lock-search cuts (note "Line and interpolator
bench: where a run's time went"). Those do not touch the 320 MHz loop bench. The lock was lost through a long dn pulse of the PFD with no
phase error behind it, which a rerun of the same deck did not repeat, while the line without keepers
locks there (note "PFD: a long dn pulse in lock at ff and 320 MHz"). midpoint_half was not separated between the two, so both were taken out again. The line's
plates float, and the fine bench holds them at 0 V as before.

What is left to run is the 320 MHz loop at ff with the keepers alone, to see whether the jump on vctrl
comes from the plates or from a race elsewhere (the PFD's start latch is the other candidate), and the
interpolators' plates. At ss -40 C the keepers leak less than the simulator's gmin, so the high side's
plates would start at vdd/2 there.

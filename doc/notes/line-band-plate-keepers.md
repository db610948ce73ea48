# Line: keepers on the band plates (tried, not adopted)

Every band capacitor in dll_line_cell has its bottom plate (s0p to s2p on op, s0n to s2n on on) on an nfet
switch to vss. In the bands not chosen that switch is off and nothing else touches the plate, so its level
is whatever the operating point search or the leakage leaves there (note "Line and interpolator bench: the
band plates in the operating point"). We tried a minimum pfet keeper on each plate to the output it faces,
gated by the same band bit as its switch. It gives every off plate a defined level, but it costs the line
about 11% of its band 0 speed at the top of the window (f_max at ss from 878 to 784 MHz) and takes
tap_spacing at ff to 8.79 ps against 8, so the line keeps its floating plates and the line and
interpolator bench still holds them at 0 V. The keeper's time constant with the plate is tens of ps, not the
many periods that a weak keeper should have, and no gated device we tried was both slow and light.

| device | drain | gate | source | body | size (um) | junctions |
|---|---|---|---|---|---|---|
| XMk0p, XMk1p, XMk2p | s0p, s1p, s2p | band0, band1, band2 | op | vdd | w=0.42 l=0.15 | ad=as=0.1218, pd=ps=1.42 |
| XMk0n, XMk1n, XMk2n | s0n, s1n, s2n | band0, band1, band2 | on | vdd | w=0.42 l=0.15 | ad=as=0.1218, pd=ps=1.42 |

## Operation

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

## Attempts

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

## Results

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

## Where it stands

The plates stay floating (pending row line_band_plates). A keeper that holds a plate's mean level with a
time constant of many periods needs a resistance of megaohms with well under a femtofarad of its own, which
a gated device of this kit does not give. The next trial is a mid-rail reference shared by the line, reached
through a device kept in weak inversion, so that its channel charge stays small.

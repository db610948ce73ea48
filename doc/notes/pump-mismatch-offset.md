# Pump: the loop's static error under mismatch

The charge pump as drawn turns the mismatch between its main sources and the replica's into an offset of
the dump from vctrl, and that offset reaches vctrl as charge sharing at every switch. This note gives the
cause, a rebuilt pump that steers each source between two cascodes and servos the dump node, a second
attempt that keeps the drawn switches and holds the dump closer to vctrl, and why neither is adopted yet.
The committed pump is still the drawn one.

## What was seen

The line and interpolator bench finds the loop's lock point as the held vctrl where the PFD and the pump
deliver no net charge a period. Without mismatch that point lies 2 to 9 ps from T. On seven of the ten
mismatch samples at tt it lay 56 ps to over 200 ps away (design review, R44, and the note "Line and
interpolator bench: the loop's lock point under mismatch"), against 20 ps for the PFD input paths and the
pump together.

## Testbench

We used a private deck of the PFD, line_bias, the pump and loop_filter, with vctrl held at 0.95 V through
1 kOhm (about the tt lock point, ipump 22 uA). Reference and feedback are 640 MHz clocks through two
inverters, and the feedback is moved by -40, 0 and +40 ps. The net charge is read through a zero-volt
source in series with the pump output over periods 28 to 32, after 24 periods of settling. Periods 24 to
28 agree with it within 0.01 fC. The zero-charge offset is where the charge crosses zero, interpolated
from the three points. The deck also reads the dump's mean offset from vctrl and the widths of the PFD's
up and dn pulses at vdd/2. The PFD is the first instance, so that a seed draws the same PFD whatever the
pump. The deck ran through `signoff sim` on a private configuration with a ten-sample row, so the samples
are signoff's own seeds 1 to 10 at tt. They are not the fine bench's draws, because the deck differs.

## Cause

With mismatch the dump sits 0.6 to 33 mV away from vctrl, and the charge follows it at about 65 fF a
period: sample 6 gave -32.7 mV and -2.62 fC, sample 2 +24.2 mV and +1.19 fC. That is the charge sharing
the first suspicion named, through the drains of the source cascodes (XMup2 alone carries 96 um of
drain). The dump's offset, however, does not come from the buffer's input pairs. It comes from the
sources. The replica servo matches the replica's up and dn currents, not the main ones, so any mismatch
between a main source and its replica flows into the dump. The buffer can only hold it with an input
difference of that current over its transconductance, about 260 uS.

We moved the threshold of one device at a time by 1 sigma in the direction that weakens it, on a copy of
the deck without random mismatch. Sigma is the kit's mismatch term for the instance (continuous/models_fet.spice)
with mult = 1, which is how ngspice draws an instance written with m= alone.

| device | sigma (mV) | dump move (mV) | charge move (fC) | zero-charge move (ps) |
|---|---|---|---|---|
| main up source XMup1 | 5.45 | -12.56 | -0.811 | +45.9 |
| replica up source XMrup1 | 5.45 | +12.41 | +0.814 | -46.1 |
| main dn sink XMdn1 | 1.90 | +7.13 | +0.468 | -26.5 |
| replica dn sink XMrdn1 | 1.90 | -7.26 | -0.476 | +26.9 |
| up cascode XMup2 | 3.85 | -1.04 | -0.067 | +3.8 |
| buffer nfet input XMin_n1 | 3.86 | -1.41 | -0.056 | +3.2 |
| buffer pfet input XMin_p1 | 5.45 | +1.63 | +0.065 | -3.7 |
| buffer fold XMfold_p1 | 4.45 | +1.33 | +0.053 | -3.0 |
| buffer mirror XMmir1 | 1.46 | -1.29 | -0.051 | +2.9 |
| dn switches XMdn_on, XMdn_off | 19.9 | -1.12, +1.17 | +0.105, -0.109 | -5.9, +6.2 |
| up switches XMup_on, XMup_off | 18.4 | +0.49, -0.51 | -0.047, +0.046 | +2.6, -2.6 |
| ipump diode XMref1, XMcp1, XMnref1, XMdn2, buffer cascodes, servo devices | | below 0.3 | below 0.012 | below 0.7 |

The four source devices alone give 1.33 fC at 1 sigma (76 ps), which matches the spread of the ten
samples (69.5 ps). The replica's own input offsets move only the replica, so the servo's devices do not
show. The devices common to every copy (XMref1, XMcp1, XMnref1) cancel.

## Attempts

Each row is the private deck at tt, 27 C, without mismatch unless stated.

| attempt | charge at 0 ps (fC) | gain (fC/ns) | zero-charge offset (ps) | dump less vctrl (mV) | run |
|---|---|---|---|---|---|
| as drawn | -0.130 | 17.67 | +7.0 | 0.8 | build/pumpmm/nom_tt, build/pumpmm/sens_before |
| switches between each source and two cascodes (w=8 l=1, m=4 up, m=2 dn), no dump buffer, no replica, servo on the dump | +2.681 | 15.05 | -185.8 | -91.8 | build/pumpmm/var1_nom |
| as above, both cascodes w=8 l=0.5 m=4 | +1.546 | 20.04 | -80.5 | -6.5 | build/pumpmm/var2_nom |
| as above, drivers turned to break-before-make | +0.645 | 21.96 | -28.7 | 2.4 | build/pumpmm/var5_nom |
| as above, dn switches w=2 (as wide as the up switches) | +0.228 | 21.59 | -10.4 | 6.9 | build/pumpmm/var6_nom |
| as above, dn drivers' pull-down 3 um | +0.445 | 21.23 | -20.5 | 7.2 | build/pumpmm/var7a_nom |
| dn switches w=2.5 (best) | +0.008 | 21.38 | -0.4 | 9.8 | build/pumpmm/var8_nom |
| dn switches w=3 | -0.215 | 21.17 | +10.3 | 12.9 | build/pumpmm/var9_nom |

Moving the switches below the cascodes takes the dump out of the charge, because the node that moves
when a source is steered is a cascode source, which never touches vctrl. The dump then only has to keep
the dump cascodes saturated, so the buffer is not needed. The dump integrates up less dn of the main
sources, and the servo that holds it at vctrl balances them. No replica is left to mismatch.

The first try put 2.7 fC of up into vctrl. The waveform showed why. While a path is off, its cascode
source sags as the cascode runs down into subthreshold (up_on fell from 1.57 to 1.46 V over the idle part
of the period). With make-before-break, the sagged node refills from the path that was still conducting,
so each source gives its vctrl path more than its share, and the pfet side sagged twice as far as the
nfet side. Equal cascode areas halved it. Break-before-make drivers removed most of the rest, because a
source then hands its current to one path at a time and the charge a path gets is set by the two fast
opening edges. The last 0.4 fC was the switches' gate kick. When a vctrl switch opens, its gate step
lands on the cascode source and ends up in vctrl, and the nfet switches were half as wide as the pfet
ones. With the nfet switches at 2.5 um the two kicks cancel at tt.

## Mismatch, before and after

Ten seeds at tt, the private deck. The pump's part is the total less the PFD's up-dn width difference
relative to its nominal (+2.5 ps as drawn, -6.9 ps with the new drivers, which load the PFD outputs
differently), a first-order split.

| sample | as drawn, total (ps) | as drawn, pump part (ps) | new pump, total (ps) | new pump, pump part (ps) |
|---|---|---|---|---|
| 1 | -98.0 | -86.2 | -17.6 | -5.8 |
| 2 | -89.4 | -96.8 | +16.5 | +9.1 |
| 3 | -10.1 | -16.4 | +1.5 | -4.7 |
| 4 | -36.3 | -29.0 | -0.1 | +7.3 |
| 5 | +69.4 | +65.5 | +10.8 | +6.8 |
| 6 | +129.1 | +127.2 | -4.8 | -6.9 |
| 7 | -50.4 | -57.7 | +6.5 | -1.3 |
| 8 | -8.4 | -14.4 | +18.4 | +12.4 |
| 9 | +16.0 | +4.9 | +9.5 | -1.7 |
| 10 | -38.0 | -61.6 | +33.5 | +9.9 |
| mean, sigma | -11.6, 69.5 | -16.5, 69.2 | +7.4, 14.0 | +2.5, 7.3 |
| mean ± 3 sigma | -220 to +197 | -224 to +191 | -35 to +50 | -19 to +24 |

Runs: build/pumpmm/mm_before and build/pumpmm/mm_after. The PFD's own up-dn width difference now sets
most of the total. It spreads by about 10 ps at 1 sigma (sample 10 gave -30.5 ps against -6.9 nominal),
which alone is more than the PFD input paths' 4 ps. The pump's residue is largest in the samples with the
lowest ipump (17.4 and 19.1 uA in samples 2 and 8), so it looks like the current dependence of the
switching transients rather than a threshold offset.

## Pump bench

The pump bench read the dn current with dn steered to vctrl and up to the dump. In the new pump that
state drives the dump to a rail and the servo to its limit, so the bench now rests a pump on the dump and
then steers both sources into vctrl together for 6 ns, and reads up less dn from 4 ns on. The vctrl
cascodes' sources, sagged through the rest, take about 2 ns to refill (build/pumpmm/mmt). The up current
still comes from the pump held on up alone.

| corner | mismatch_window_pct, drawn | new | net_ps at 0.5 / 0.9 / 1.3 V, drawn | new | pump_power_uw at 20 / 40 uA, new | run |
|---|---|---|---|---|---|---|
| tt, 85 C | 0.25 | 3.41 | +3.1 / -5.4 / -11.2 | -12.3 / -25.3 / -35.5 | 137.1 / 226.9 | build/pumpmm/pump_tt85 |
| ss, 85 C | 2.08 | 4.55 | -2.2 / -10.6 / -13.0 | -8.7 / -24.0 / -39.5 | 119.7 / 201.6 | build/pumpmm/pump_ss |
| ss, -40 C (1.71 V) | 1.18 | 10.37 | -0.7 / -16.9 / -19.3 | -8.0 / -9.2 / -12.9 | 114.8 / 194.2 | build/pumpmm/pump_ss |
| ff, 85 C | 0.66 | 5.10 | +5.3 / -1.8 / -8.5 | -25.3 / -36.1 / -29.3 | 160.5 / 256.9 | build/pumpmm/pump_ff |
| ff, -40 C | 0.04 | 7.41 | +8.8 / -1.3 / -10.5 | -20.9 / -31.0 / -40.0 | 153.7 / 249.2 | build/pumpmm/pump_ff |
| tt, -40 C | 0.19 | 4.70 | +6.3 / -7.0 / -14.8 | -10.8 / -9.7 / -11.3 | 132.3 / 220.0 | build/pumpmm/pump_ttm40 |

The drawn figures are the clean-clone CI run on 81a70e4 (178.6 / 289.2 uW at tt and 85 C). The new pump
misses pump_mismatch at every corner but tt, 85 C. The worst point at ss, -40 C is 40 uA at 1.3 V
(-10.4%, dn above up), where the up path is short of headroom, and at ff, 85 C it is 20 uA across the whole
window (4.4 to 5.1%). The static figure is read on a pump that has rested for 30 ns rather than in the
loop's 0.2 ns pulses, so part of it may be the slow settling of the vctrl cascode sources, but that has
not been separated. The net charge behind the PFD is worse too, by up to 35 ps at ff and at the hot corners, while
the private deck gives no net charge at tt, 27 C and 0.95 V. The cascode-source sag and the switches' gate
kicks do not scale alike with temperature and current, so the balance set at tt does not hold there.
Note that this bench drives three pumps from one PFD, and the new drivers load up and dn unequally.

## Attempt 2

Attempt 2 keeps the drawn switches and the dump, and goes after the two terms of the dump offset: the
current that the main sources leave in the dump, and the buffer transconductance that turns it into a
voltage. We first gave the dump buffer a second gain stage, and then tried longer up sources with a buffer
at twice the current. Neither is adopted, so the committed pump is still the drawn one.

### Testbench

The deck was rebuilt under build/pumpfix as described above, with the PFD first, then the pump, line_bias
and loop_filter. The seeds are signoff's own, from a private configuration with a ten-sample row at tt.
Its draws are not those of the first deck, and on this deck the drawn pump gives +0.6 ps without mismatch
and 102 ps at 1 sigma over the ten seeds (69.5 ps on the first deck). The deck also reads the PFD's up and
dn widths at vdd/2 in the new pump's runs. The PFD is the first instance and both pumps have the same
switch drivers, so those widths hold for the drawn pump's runs of the same seed as well. The PFD part of
a sample is its up less dn width at zero error relative to the nominal -7.4 ps, with the sign reversed.
Every figure of attempt 2 is from the schematic.

### Two-stage dump buffer

The folded cascode became a first stage with its inputs swapped. Its output drives an nfet sink on the
dump against a pfet load copied from ipump (half of ipump by size, about 0.8 of it by the bench's supply
current, because of its drain voltage), and a 200 fF capacitor from the dump to the first stage's folding node compensates
it. Without mismatch the dump's mean came within 0.3 mV of vctrl and the pump gain rose to 26.4 fC/ns.
The pulses, however, push the dump by 10 to 54 mV a period, and the first stage slews its 4 uA into the
capacitor, so the dump is still 4.7 mV off at the next pulse at zero error and 24 mV off at -40 ps. A
10 mV step of vctrl with both sources on the dump (build/pumpfix/stab.sp) still rang 12 ns later, by
7.9 mV at 20 uA and 86 mV at 40 uA, where the drawn pump, whose replica servo also answers the step, is
within about 2 mV. Capacitors of 4 and 6 um a side rang too, most at 4 uA. A class AB output with a
floating pair ran only the step test. With 4 um capacitors it lost the step, and with 10 um ones it
settled about as well as the drawn pump but more slowly (half the step after 2.7 ns against 2.0 ns at
20 uA). The class A form's first three seeds gave -33.4, -4.4 and -22.7 ps, against -121.1, -70.3 and
+0.8 ps drawn, and we took it no further.

### Longer up sources and a stronger buffer

The four pfet copies of ipump (XMref1, XMup1, XMcp1, XMrup1) went from l = 0.5 to 1 um, which lowers both
their threshold spread and their gm/Id, and the dump buffer got twice its tail, folding and mirror
currents (8 uA tails), which doubles its transconductance. The nfet sinks kept l = 0.5, because a longer
XMnref1 would lower the nref pole that sets the replica servo's phase margin. Without mismatch the
zero-charge offset is +0.1 ps and the gain 22.2 fC/ns, against 19.6 fC/ns drawn.

| sample | PFD part (ps) | drawn, total (ps) | drawn, pump part (ps) | new, total (ps) | new, pump part (ps) |
|---|---|---|---|---|---|
| 1 | -14.1 | -121.1 | -107.0 | -60.0 | -45.9 |
| 2 | +14.5 | -70.3 | -84.8 | -30.6 | -45.1 |
| 3 | -17.1 | +0.8 | +17.9 | +8.6 | +25.8 |
| 4 | +22.8 | +66.6 | +43.8 | +37.4 | +14.5 |
| 5 | -32.8 | -76.9 | -44.1 | -59.6 | -26.9 |
| 6 | -3.7 | -112.5 | -108.8 | -65.2 | -61.6 |
| 7 | +54.8 | +188.5 | +133.7 | +105.9 | +51.1 |
| 8 | +13.0 | +30.8 | +17.7 | +6.8 | -6.2 |
| 9 | +37.5 | +61.9 | +24.3 | +41.6 | +4.0 |
| 10 | -8.6 | -114.0 | -105.5 | -46.7 | -38.1 |
| mean, sigma | +6.6, 26.9 | -14.6, 102.1 | -21.3, 81.7 | -6.2, 56.4 | -12.8, 36.5 |

The pump's part fell by more than half, and the dump offset with it (sample 7 from -44.9 to -21.3 mV), which
is about what the two changes should give. What is left is still nearly twice the whole budget. The PFD part spreads by
27 ps at 1 sigma over these seeds, which alone is more than the budget for the PFD input paths and
the pump together.

### Results

| variant | runs (build/pumpfix/) | zero-charge offset, nominal (ps) | 1 sigma, ten seeds, total / pump part (ps) | pump power at 20 / 40 uA, tt, 85 C (uW) |
|---|---|---|---|---|
| as drawn | zc_drawn_nom, zc_drawn_mm, drawn_tt | +0.6 | 102.1 / 81.7 | 178.6 / 289.2 |
| two-stage buffer, class A | zc_v1_nom, zc_v1_mm, stab_v1c4_tt to stab_v1c10_tt, pump_v1 | -1.5 | three seeds only | 208.5 / 351.8 |
| two-stage buffer, class AB | stab_v2_tt, stab_v2c7_tt, stab_v2c10_tt | not run | not run | not run |
| up sources l = 1, buffer at twice the current | zc_v3_nom, zc_v3_mm, stab_v3_tt, stab_drawn_tt, pump_v3_ss, pump_v3_ttff | +0.1 | 56.4 / 36.5 | 198.6 / 308.3 |

The pump bench on the last variant follows. The drawn pump's figures come from build/pumpfix/drawn_tt at
tt and build/pumpfix/pump_drawn_ss at ss, and from the clean-clone CI run on 81a70e4 at ff. That run had
the earlier PFD, so its net charge is not comparable and is left out.

| corner | pump_mismatch, drawn (%) | pump_mismatch, new (%) | net_ps at 0.5 / 0.9 / 1.3 V, drawn | net_ps, new | pump power at 20 / 40 uA, new (uW) |
|---|---|---|---|---|---|
| tt, 85 C | 0.25 | 0.31 | +18.2 / +16.9 / +8.3 | +21.4 / +19.9 / +10.3 | 198.6 / 308.3 |
| tt, -40 C | 0.19 | 0.21 | +20.5 / +17.6 / -0.4 | +23.9 / +20.4 / +0.6 | 189.4 / 297.4 |
| ss, 85 C | 2.08 | 2.21 | +26.0 / +30.7 / +15.7 | +31.6 / +35.6 / +19.3 | 168.7 / 270.9 |
| ss, -40 C (1.71 V) | 1.18 | 1.30 | +27.4 / +34.5 / +4.4 | +33.3 / +39.1 / +8.0 | 159.5 / 259.5 |
| ff, 85 C | 0.66 | 0.27 | | +14.4 / +9.8 / +3.7 | 238.3 / 354.9 |
| ff, -40 C | 0.04 | 0.04 | | +18.5 / +8.7 / -4.5 | 228.2 / 343.5 |

Every corner is within the 4% of pump_mismatch, and the pump draws 13 to 26 uW more at 20 uA. The variant
is not adopted. Its 56 ps at 1 sigma is not far below the 69.5 ps of the first deck, and it costs that
power and raises the pump gain by 13%, which the loop benches would have to take first.

## Where it stands

The committed pump is still the drawn one, and both attempts are recorded above. Attempt 1's rebuilt pump
no longer turns its source mismatch into a dump offset, and its pump part fell from 69 to 7 ps at 1 sigma
at tt, with a gain of 21.4 fC a period per ns at 22 uA and 137 uW at 20 uA. It misses pump_mismatch at
five of the six corners, and its net charge at zero error grows at ff and at 85 C, because the cascode
sag and the gate kicks that cancel at tt do not scale alike with temperature and current.

Attempt 2's last variant keeps pump_mismatch at every corner but only halves the pump part (37 ps at
1 sigma on the new deck, where the drawn pump gives 82 ps). Holding the dump within a millivolt or two
of vctrl whatever the source mismatch needs either several times the buffer current or a second gain stage
with a real compensation design, and the first tries at the latter rang. The PFD's own up-dn width spread,
about 27 ps at 1 sigma on the new deck's seeds (10 ps on the first deck's), is now as large as the pump's
part, so the budget can't be met by the pump alone. At 3 sigma the budget of 20 ps for the PFD input paths and the
pump together is out of reach for every variant run so far.

## Not run

The servo loop gain and step, the loop, loop_half, loop_gap, fine and model benches with either attempt's
pump, the private deck at ss, ff and the cold crossing, and any mismatch with mult on the m= instances were
not run. For attempt 2, the two-stage buffer ran three seeds and the pump bench at tt and 85 C only, its
class AB form ran only the step test, and the last variant's replica servo was not checked for phase margin
(its nref side is unchanged).

# Pump: the loop's static error under mismatch

The charge pump as drawn turns the mismatch between its main sources and the replica's into an offset of
the dump from vctrl, and that offset reaches vctrl as charge sharing at every switch. This note gives the
cause, a rebuilt pump that steers each source between two cascodes and servos the dump node, and why that
pump is not adopted yet. The committed pump is still the drawn one.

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

## Where it stands

The rebuilt pump no longer turns its source mismatch into a dump offset, and the pump's part of the zero-charge
offset fell from 69 to 7 ps at 1 sigma at tt, while the pump gain rose from 17.7 to 21.4 fC a period per
ns at 22 uA (g from 0.80 to 0.97 of ipump times the error). The pump draws 137 uW at 20 uA and tt, 85 C,
against 179 uW. It is not ready to replace the drawn pump, because it misses pump_mismatch at five of the six
corners and its net charge at zero error grows at ff and at 85 C. Those must be brought back over temperature
and current before the fine, loop and model benches are run on it. The PFD's up-dn width spread and the
servo's phase margin on the dump, which has not been run again, are open as well. At 3 sigma the pump's
part (-19 to +24 ps) is also at the edge of its share of the 20 ps budget.

## Not run

The servo loop gain and step, the loop, loop_half, loop_gap, fine and model benches with the new pump, the
private deck at ss, ff and the cold crossing, and any mismatch with mult on the m= instances were not run.

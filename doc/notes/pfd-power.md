# PFD power brought to its share

The PFD took 0.60 mW at tt and 640 MHz in lock against its 0.3 mW share (design review, R38). We measured
where it went in a private deck with one supply for each instance of pfd, tap-like clocks at zero phase error
and the pump as load. The deck read 0.595 mW, close to the loop bench's 0.601 mW, so it was used to size
each step.

| group | before (uW) | now (uW) |
|---|---|---|
| input stages and clock delays | 121 | 61 |
| UP and DN flops | 140 | 88 |
| output pairs | 133 | 80 |
| reset path | 132 | 48 |
| enable synchroniser, start flop and dummies | 69 | 7.5 |
| total | 595 | 284 |

## The design now

The start clock comes from tap 7 (`fb_early`), one cell ahead of fb. A first edge of fb_early after the
synchronised enable sets a static start latch through one nmos stack, and the latch releases UP's reset. UP's
flop is then armed about a cell plus the line's shortfall before the ref edge, so the long clock delays could
go. The flops still see their clocks four small inverters after their inputs, about 150 ps at tt. The
enable synchroniser is clocked on the falling edge of fb_early, half a period from the rising edges of fb and
fb_early. Its clock is gated off by the start latch, so in lock only the first inverter on fb_early switches.
A keeper holds enable_sync once the clock has stopped. With the start path off fb_b, ref_b and fb_b carry the
same gates, so no dummy flop or fixed load is needed.

The reset is a NAND of up_q and dn_q into one NAND for each flop, with no delay inverters. The flops have a
pull-up that is off while their reset is high, so q no longer fights XMq4. The weak latch across each output
pair is gone. UP's output pair has wider last stages than DN's, because the pump's up and dn inputs switch
with opposite edges.

## Attempts

1. The first step moved the start clock to tap 7 and gated the synchroniser and a TSPC start flop with
   keepers, leaving the flops and outputs alone. The deck read 442 uW. Attempts 1 to 3 drove it from sharp
   bench clocks without the output wire, which read 569 uW for the old design, about 5% low.
2. Smaller reset gates, small clock inverters and a pull-up that is off in reset gave 345 uW, but the
   overlap of UP and DN grew from 229 to 328 ps at tt. The two delay inverters in the reset were taken out
   and the OAI became a NAND, which gave 298 uW and a 177 ps overlap.
3. Smaller output pairs gave 282 uW. The weak latch on each output pair turned out to cost about 40 uW for
   both pairs and to move the crossing only a few tens of mV, so it was removed. With the tap-like clocks and
   the 3 fF wire on each output, this design read 297 uW before and 248 uW after the latch came out.
4. With only two inverters on ref and fb, the pfd bench at tt missed the start with the line 10 ps short
   (near_ok = 0, first DN 1.56 ns ahead of UP). The TSPC start flop and three NANDs needed about 330 ps from
   fb_early to an armed UP flop, against about 310 ps from fb_early to the ref clock. The start flop was
   replaced by a latch that fb_early sets through one stack, the synchroniser got a flop with a plain pull-up
   for clock-to-q speed, and two small inverters went back into each clock path. The deck read 278 uW, and
   the loop bench at tt gave 0.280 mW with a static error of -10.0 ps.
5. At zero phase error the equal output pairs left about 7 ps of net UP charge in the pfd bench at tt. A
   stronger DN pair made it worse (22 ps in the deck). A stronger UP pair brought it to -1.6 ps in the pfd
   bench at 284 uW in the deck. This is the committed design.

## Results

The pfd bench at every corner, with the line 100 ps short at enable (start) and 10 ps short (near):

| figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| pump_net_ps at +100 / 0 / -100 ps | 86.5 / -1.6 / -87.1 | 89.8 / 4.5 / -78.4 | 89.0 / -6.0 / -97.4 | 89.6 / -5.2 / -93.9 |
| overlap at zero offset (ps) | 191.5 | 245.5 | 151 | 230 |
| net pulse at zero offset (ps) | -8 | -12 | -3.5 | -6.5 |
| up and dn pulses a cycle | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 |
| start_ok, dn lead (ps) | 1, 103.9 | 1, 105.5 | 1, 102.5 | 1, 107.3 |
| near_ok, dn lead (ps) | 1, 13.0 | 1, 14.6 | 1, 11.8 | 1, 16.1 |
| up_cross_v (V), up_upb_skew_ps | 0.77, 8.7 | 0.59, 22.6 | 0.79, 9.1 | 1.01, -12.6 |

Before the change the pfd bench at tt gave pump_net_ps of 75.7, -4.7 and -81.8, an overlap of 222.5 ps and
start_ok = 1 with a 96.9 ps lead.

In the loop bench at tt the PFD now takes 0.285 mW (0.601 mW before) and the whole core 3.85 mW (4.17 mW
before). The loop locks, settles in 11 cycles (10 before) and holds a static error of 6.3 ps (2.0 ps
before). The characterised reset
pulse is 188 ps (220 ps before) with no dead zone. model_frequency_step reads 62.6% against 30.9% before.
Both runs' per-cycle errors fall from the step's first cycle (18 and 11 ps) to within 2 ps by about 20 cycles
later, so we think the change comes from where the transistor fit starts (cycle 1 now, cycle 13 before)
rather than from a slower loop. This has not been checked further.

Note that the crossing of up and upb moved from 1.09 V to between 0.59 and 1.01 V over the corners, with
the latch gone. The pump's net charge is what the loop sees, and it stays within 6 ps at every corner.

The pump bench drives three pumps from one PFD, so its output pairs carry three times the core's load. There
the net charge behind the PFD at tt and 900 mV moved from -7.0 ps (-40 C) and -5.4 ps (85 C) to +17.6 and
+16.9 ps, and at 500 mV from 6.3 and 3.1 ps to 20.5 and 18.2 ps. The smaller output stages are slower into
that load. No row reads these figures and the core's single pump is not affected in the same way, but the
output pairs should be checked against the pump bench before this load is taken as the core's.

## In CI

The clean-clone CI run on 24556aa confirmed the power: the PFD took 0.285 mW, and the core 3.88 mW at tt.
Two things came up.

- **The loop characterisation at ss.** The characterisation reads the PFD's pulses over two cycles, and
  they must agree to 1 ps. At ss the new PFD's pulse widths were still moving from cycle 3 to cycle 4
  (net pulse -19.8 and -14.1 ps), two cycles after the deck's 150 ps start, so the ss loop stopped and
  gave no figure. The reading now takes cycles 6 and 7. A private loop run at ss afterwards
  (build/s/loop_ss) characterised, locked and gave a static error of 7.8 ps.
- **The phase step.** The transistor loop overshoots the 0.1 ns phase step by 26.8 ps at tt and 49.6 ps
  at ff, while the model gives 9.3 and 16.6 ps. model_phase_step reads 23.0 and 37.9% against 20%. It was
  3.1 and 15.9% with the old PFD. The cause has not been traced. The first suspects are the
  new PFD's shorter reset pulse and its unequal UP and DN output stages, which change the pump's charge
  near zero error, while the model takes the pump's gain as I·e/C (design review R37). model_phase_step
  stays pending with these figures.

# Line bias step bench

benches/bias_step.sp runs ref_buffer, line_bias, dll_line and a charge_pump with up and dn off, with
the line in band 0 at 640 MHz (40 ps edges behind 200 Ohm). vctrl comes from a bench source through
100 Ohm and steps from 0.90 to 0.92 V with a 20 ps edge, 14 cycles after the start. vbn and vbp carry
the core's estimated wire loads and a copy of the tap_mux replica load, whose head and foot have their
drains held at mid-supply, so their supply currents read the cell current. The deck needs nothing but
the four cells and the corner's header, so the loop model can run it as it is.

## What it prints

| figure | meaning |
|---|---|
| tau_ns | equivalent first-order time constant of the line delay (tap 0 to tap 8, rising edges traced edge by edge, one value a cycle) |
| tau_current_ns | the same for the cell current, the mean of the head and foot copies over each clock cycle |
| delay_initial_ps, delay_final_ps, delay_step_ps | delay held at 0.90 V, settled after the step, and their difference |
| current_initial_ua, current_final_ua | cell current before and after, in the mirror copy |

The time constant is the area between the response and an ideal step, divided by the step. For one
pole that is τ, and for several it is the sum of their time constants, which is what a loop sees as
phase lag at low frequency. Each delay sample is the mean of the bias over the edge's path through the
line, so the sum counts each sample by the share of its window that lies after the step. The line's
own transit time then drops out, and we do not count it as bias lag.

## Held run subtracted

The first version took the step's initial value from the cycles just before it. The line is still
settling from its operating point then (the delay was still rising by 0.5 ps a cycle at tt), so that
drift went into the step and the time constant grew as the step shrank. Now the deck runs twice, once
with vctrl held and once stepped, and uses the difference cycle by cycle. With the held run taken off,
an extra RC of 2 kOhm and 1 pF in front of vctrl (2.06 ns on vctrl itself) adds 2.1 to 2.2 ns to the
delay's time constant at tt, as it should.

The response is not quite linear. At tt the new line_bias reads 4.9 ns with a 50 mV step, 5.2 ns with
20 mV and 5.4 ns with 10 mV, so the deck uses 20 mV.

## When a run fails

A missing edge, a cell current that does not come out of its measure, a response that has not settled
within 3% three cycles before the end, a delay that does not shorten by at least 10 ps, a current that
does not rise or a time constant that is not positive each print a line starting with
`bias_step error:`. The deck then prints no figures and quits with status 1.

One run of both transients takes about 35 s on one core.

# Line and interpolator bench: bias_init's divider in the operating point

## What was seen

The first version of the line and interpolator bench found vcal the way the calibration does. The band
runs raised cal_hold, so bias_init's switch tied vctrl to its vcal tap, and the bench's hold resistor was
opened to 1 TOhm. In every band run at tt vctrl sat at -0.848 V for the whole transient, and the band
search read every band as long (build/h3/tt1, schematic). The operating point printed the divider's taps
at 16 V (xinit.d1) and -17.9 V (xinit.d10), after a singular matrix at xinit.d1 and dynamic gmin stepping.
bias_init alone in a deck of its own, with cal_hold high, gives vcal = 0.9002 V at tt, so the block is
not at fault.

Once vctrl was copied from vcal instead (cal_hold low), the lock runs with vctrl at 0.80 V still stopped
on `Error: -7.55892e+155, 2 out of range for ^ in line b.xinit.xr22.x0.brbody`, the body term of the
kit's xhigh_po resistor model, again in the divider (build/h3/tt3, lock0_0).

## Cause

In the bench's full deck, with about a thousand nodes, the first Newton steps of the operating point
leave the 22-resistor chain of bias_init far from its ratios, and the xhigh_po body expression overflows
or settles on a solution tens of volts off. We did not find which part of the deck sets this off. The
same chain in a small deck converges at once.

## Fix

The bench deck (benches/fine.sp) now does two things.

- cal_hold stays low in every run. In the band runs the bench's hold source copies bias_init's own vcal
  node (`bhold`, through the same 1 kOhm as in the lock runs), which is the same voltage the switch would
  give, because vctrl draws no DC current (2.4e-13 A through the hold source at tt).
- A `.nodeset` puts every tap of the divider at its own ratio of vdd before the search.

With both, vcal reads 0.9002 V in the band runs at tt, the same as bias_init alone, and no run prints
the error (build/h3/tt4, build/h3/tt5). A `.ic` on the same nodes worked as well, but a nodeset does not
hold a mismatch sample's divider at the nominal ratios.

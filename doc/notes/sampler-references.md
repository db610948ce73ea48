# Comparator references drifted with corner

The first references came from a resistor string that ended in the NMOS diode which also biased the comparators. The diode's drop (0.54 V at tt, 0.57 V at ff, even with a low-threshold device) lifted ref_low to 0.63 V at tt and ref_high to 1.42 V at ff, so vhigh stayed low at vctrl = 1.4 V at ff.

The references now come from a plain divider to vss (2.5 uA), so they are fixed shares of vdd. The comparator bias has a branch of its own, a resistor into a low-threshold diode at about 2 uA, mirrored down to 0.5 uA for each tail and gain stage. The thresholds are now 0.47 to 0.52 V and 1.22 to 1.34 V over the corners.

The divider has since been replaced by a small bandgap, because a fixed share of vdd still moved the thresholds outside the pump window at ss and ff (sampler-window-thresholds.md).

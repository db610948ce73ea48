# Loop gain below target at ss

With the first cell (inverters 2/1 um) the line bench gave alpha = 0.060 at ss for the 640 MHz lock point in band 0, against at least 0.075 for an 8 MHz loop. An ideal starved line would give alpha = T/(R*C) with R = 1/(dIb/dvctrl), about 0.10 at ss, but the cell delay does not scale as 1/Ib. Part of it is set by the inverters themselves, and at ss (1.71 V, 85 C) that part is largest.

Wider inverters (3/1.5 um) raised alpha at ss to about 0.073 for 12% more line power. Wider heads and feet, or a larger mirror ratio, moved the lock point to lower vctrl and lowered alpha again, so the ratio stayed at 7. The spread from ss to ff is now about 2:1 in alpha, and the loop filter is the place to centre it (see the line status for the values per corner).

# Pump bench timed out at ff and 85 C

With the window sweep at 18 points, the pump bench at ff and 85 C did not finish in signoff's 30 minutes. Every op of the whole deck failed gmin and source stepping and fell back to a transient op of about 200 s. The old pump needed the same fallback there (about 140 s an op), and the op converged at once when the three pumps behind the pfd were left out. The pfd's dynamic nodes have no DC state, and Newton does not find one with those pumps loading its outputs.

The pfd, its two bench clocks and its three pumps now run from their own supply (vdd_pfd), which the bench holds at 0 V through the DC sweep and sets back to the vdd read from the last op before the transient. Only the first transient op is slow now. The same run at ff and 85 C now takes 13 minutes, and it repeats the mismatch of the points that the timed-out run had reached (0.62, 0.59 and 0.55% at 20 uA and 0.6 to 0.8 V).

# Dump buffer gain too low at the window ends

Once the up and dn currents matched, the dump node still sat +2.4 mV from vctrl at 0.5 V and -3.2 mV at 1.3 V (20 uA, tt), almost linear in vctrl. At every turn-on the up_d and dn_d nodes (about 50 fF together) move from the dump voltage to vctrl, so this error alone gave about 0.1 fC a cycle, or 5 ps of net charge at 20 uA, with opposite signs at the two ends of the window.

The buffer's NMOS mirror and PMOS fold devices had 0.13 to 0.18 V across them against a saturation voltage of 0.13 to 0.17 V, because the shared cascode gates are set for the large pump devices. Their output conductance held the buffer gain near 150.

We widened the buffer cascodes to W = 8 um (PMOS) and 4 um (NMOS) at L = 1 um and the mirrors to W = 6 um, which lowers their gate drive and gives the bottom devices room. The dump error at 20 uA is now 0.6 to -1.7 mV at tt and -40 C and 0.3 to -1.6 mV at tt and 85 C over 0.5 to 1.3 V (pump bench, signoff sim at tt and both temperatures).

# Line bias: no headroom for a PMOS diode above the follower

The first line_bias put a plain PMOS diode (pfet_01v8) in the drain of the NMOS follower. The kit's standard PMOS has a threshold near 1.0 V, so the diode sat at about 0.65 V. At vctrl = 1.3 V the follower's source must reach about 0.8 V, which left the follower with no drain-source voltage, and Ib stopped rising at about 27 uA (tt, 1.8 V).

The fix is a flipped follower. XMf carries only a small fixed current, and the current of XR comes from XMs, a low-Vt PMOS (pfet_01v8_lvt) whose gate is node x. The low threshold keeps x above the follower's source at the window top, by about 0.18 V at tt and 0.07 V at ss (1.71 V, 85 C), which is still enough for XMf at 1 uA.

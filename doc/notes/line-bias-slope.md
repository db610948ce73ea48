# Line bias: Ib slope changed by 1.5:1 across the window

The loop gain per cycle follows the slope dIb/dvctrl, so the slope must stay near 1/R. Two things bent it.

With XMf's body on vss, body effect cut the slope to about 0.77/R. XMf now has its body on its own source, which needs its own p-well in a deep n-well in layout.

With XMs and its copies at L = 0.5 um, the copies' output conductance made the copied current rise from 29 uS to 43 uS per volt between 0.5 V and 1.3 V (tt), because XMs sees 1.8 V across it at the bottom of the window and the copies about 1.1 V. At L = 1 um the slope stays within 38 to 41 uS per volt from 0.5 V to 1.3 V at tt.

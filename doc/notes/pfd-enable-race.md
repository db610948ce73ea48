# PFD enable race gave a first DN pulse of a whole period

In the whole-core loop at tt the first pump pulse after enable was a DN pulse of about 1.6 ns, which pulled
vctrl down by 50 mV and made the loop overshoot by 55 ps. The PFD clocks its flops five stages after its
inputs, while the start flop is clocked after one stage. enable rose after an fb edge had passed the start
flop's clock but before it reached the DN flop, so DN was set by that edge while UP stayed held until the
next fb edge, one period later. Whether it happened depended on where enable fell in the cycle, and the same
run with a finer time step missed it.

Fix: enable is now taken by a flop on the falling edge of fb, and that synchronised copy releases both the
start flop and the DN flop. A rising fb edge is then never inside the clock delay when they are released.

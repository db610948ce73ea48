# Loop bench search lost its state between runs

The first version of the loop bench's band and vctrl search kept its state in vectors made with `let`
inside the search loop. Each `tran` opens a new plot, and a vector made in an earlier transient plot is
no longer found by `$&name`, so `alterparam vpre = $&vnext` expanded to nothing and the deck stopped.
A second slip of the same kind read `vlow` as the node of the window comparator's output instead of the
search's own lower bound.

Fix: every vector that the search carries from one run to the next is made once, before the first run,
so it lives in the const plot, and none of them shares a name with a node of the bench. A failed `meas`
keeps the vector it had, so the delay vector is set to 1 s in the new plot before each measure, which
reads as a line too long to measure rather than as the previous run's delay.

# NMOS-only master pass gate

To take one clock off the sampling path we tried an NMOS-only pass gate in the flop masters. A rising data input then charges the master through a source follower, which stops near vdd minus a threshold and slows down on the way. In the late flop the master reached only 0.83 V in the 60 ps before it closed, so the flop read a rising tap as still low. A tap falling at the sampling edge was effectively taken about 50 ps earlier than a rising one.

The masters use full transmission gates again. The late flop also takes tap8_n, so the edge that decides the window (tap 8 rising) is a falling input that the NMOS passes well.

# Sampler clock path too slow

With a NAND3 that gated tap 0 with the enable and drove the flop clocks through two inverters, the masters closed about 225 ps after tap 0 at tt. The tap pattern was then taken more than one tap spacing late. The slow step was the NAND's PMOS pull-up driving the clock inverters, and a NOR with a long PMOS stack that replaced it never pulled the master clock above 1.45 V.

The master clock is now one NOR on tap0_p with a 1.68 um NMOS on the fast input. It opens from the first strobe latch, which has settled before tap 0 falls, so the slow PMOS stack has most of the low phase to rise. The strobe register, the slave and the late window take their tap 0 phases from a later copy, so tap0_n and tap0_p carry only the master path. The masters now close about 115 ps after tap 0 at tt, against about 40 ps for the tap inputs, so the pattern is taken roughly 70 ps after the tap 0 edge.

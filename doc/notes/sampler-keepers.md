# Sampler latch keepers

The first latches held their node with a weak inverter of W = 0.42 um and L = 1 um. Through a minimum pass gate the small input inverter could not overpower it, so the strobe latch stuck at about 0.75 V and the enable never fell. Making the keeper longer (L = 2 um) fixed the fight but put about 14 fF of gate on the latch output, and the enable then took over 200 ps to move.

Every latch now has a clocked keeper, a minimum inverter in series with a pass pair that is off while the latch is open. Writing is no longer a ratio fight and the latch nodes stay light.

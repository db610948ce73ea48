# Pump replica servo rang at low current

With a 103 fF capacitor on the replica node, a 50 mV step on vctrl at 4 uA made the replica and nref ring at about 60 MHz for 40 ns before they settled. The AC loop gain of the servo, broken at its replica input, gave a phase margin as low as 22 degrees at ff and 4 uA.

The replica node sets the dominant pole, and the crossover is the servo's transconductance over that capacitor, about 50 MHz at ff. The second pole sits on the nref diode and falls with Ib, so at 4 uA it comes close to the crossover.

We doubled the replica capacitor to 206 fF (a 10 x 10 um MIM plate). The phase margin is now at least 52 degrees over tt, ss and ff at -40 and 85 C, 4 to 40 uA and vctrl 0.5 to 1.3 V, with the lowest at ff, 85 C, 4 uA and 1.3 V, and the same step at tt settles in about 15 ns with one small overshoot. These loop-gain and step runs were scratch decks built on the pump bench's sources, not a signoff bench.

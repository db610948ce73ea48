# Loop bandwidth over 40 MHz at ff

The model bench at ff prints bandwidth_640 of 38.6 to 44.7 MHz over the seven bands that cover 640 MHz, and
bandwidth_320 of 27.7 to 31.4 MHz, against 40 and 30 MHz. At ss the same rows read 9.9 to 16.3 and 8.8 to
10.7 MHz, so the two corners sit at opposite ends of both rows.

The switched filter of R29 was sized from first-order estimates: 0.31 pF at 640 MHz lifts ss band 2 above
8 MHz, and the ff bands were expected near 32 MHz. Two things were left out. The filter measures 0.28 pF at
ff against 0.37 pF at ss, and the line's gain and the pump current both rise at ff, so α runs from 0.071
(ss, band 2) to 0.309 (ff, band 0), about 4.4:1. And the bias pole (4 ns at ff, R23) sits just above the
loop, so the simulated closed-loop response peaks and its -3 dB point lands 15 to 20% above the first-order
figure of 37.8 MHz.

No fix is in yet. The spread has to shrink at its source, for example by making the pump ratio follow the
filter's own corner or by trimming the gain with the band, or the pole has to move up so that the response
stops peaking. The two rows stay on the pending list with their figures.

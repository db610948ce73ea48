# Noise bench: line kicks reach the neighbouring flight

With the fine-path kicks in flights of their own (build/noise/s6_ss2, schematic, ss), the checks that rest
on the line's flights are still out of range: baseline scatter 1.35 ps, cell kick linearity -20.6% and tap
8 over tap 2 for the reference kicks 0.58. The delays of every flight (noise_flights_c8.dat in that run)
show two causes.

The line holds one period, so tap 8 of one flight switches while the next flight's edge is in the
reference buffer and the first cells, and every cell shares vbn and vbp. We take this to be the path by
which a kick on cells 5 and 7 moves tap 2 of the next flight, and a reference kick moves tap 8 of the
flight before. The quiet flight right after a run of cell flights (flight 173) read tap 2 2.03 ps early,
although no kick in the line before tap 2 had been placed for ten flights. The cell and reference kicks
run in back-to-back flights, so each of their readings also holds part of a neighbour's kick.

The bias kicks take longer to die out than the five flights they are read over. After a vbn kick tap 8
read (against the baseline of the fine-path blocks) -16.9, -20.5, -14.6, -10.2 and -7.1 ps in flights 224 to 228, and the quiet flight 229 still read
-5.0 ps, so both the baseline there and the per-flight response of the bias kick are cut short.

The bench needs an unkicked flight after every line kick, as the fine-path kicks already have, and bias
kicks read until tap 8 has returned to within the floor (about 15 flights at the decay of 0.7 per flight
seen here). That adds about 95 flights to the code 8 run, or five to six minutes, which fewer fine-path and
cell offsets would have to pay for.

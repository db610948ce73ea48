# Line and interpolator bench: the band plates in the operating point

## What was seen

A trial of the bench deck with the PFD and the sampler cut down to their input gates ran the line up to
12 ps faster at tap 8 than the whole deck, though those gates are the same devices that hang on the c
taps (tt, schematic, the first 15 ns of the walk segment 0 to 8 at 640 MHz, vctrl 0.9317 V; private runs
build/s5/w_full_s against build/s5/w_stand_s). The rises of tap 8 came 5.6 ps early and its falls 12.3
ps early, and the shift grew cell by cell. With a 5 ps step ceiling the difference was the same, so it was
not the simulator's step.

Two more runs split it. The whole deck with the PFD cut down gave the same edges to 0.01 ps. The whole
deck with the whole sampler still in but its tap inputs tied low gave them within 0.26 ps, and so did the
whole sampler with its vctrl input fed from a separate source. So the sampler's devices did not reach the
line. The operating points did differ: the whole deck's search finished in dynamic gmin stepping, the cut
deck's needed true gmin stepping and then source stepping, and it left the bottom plates of every cell's
band capacitors (xline.xcellK.s0p to s2n) at 1.59 to 1.69 V instead of 0 V.

## Cause

In the bands not chosen, a band capacitor's bottom plate hangs on its off switch alone. Nothing holds it
at DC, so the operating point search leaves it wherever its path ends. From 1.69 V, a plate whose cell
output is low swings well above the supply, its switch's junction is reverse biased, only subthreshold
leakage brings it down over microseconds, and the capacitor barely loads the line. Every run of the deck before the cut happened to
start from 0 V (the operating point tables of the private tt runs in build/s5, including mismatch sample 5,
print 0 for all 54 plates).

## Fix

The bench deck (benches/fine.sp) holds all 54 plates at 0 V with `.ic`, where the whole deck's search left them. With that,
the cut deck gives the whole deck's edges: clk_fine within 0.8 ps (mean 0.01 ps), tap 0 and tap 8 within
0.5 ps, the loop error within 0.14 ps over the last 40 cycles, and the loads 0.4 ps apart (private runs
build/s5/w_full against build/s5/w_new, the whole 132 ns walk segment at tt).

A 15 ns run of the fixed deck that saved cell 4's plates (tt, 640 MHz, band 0, private run
build/s5/w_new_op/wp.sp) shows that 0 V is right for only half of them. The plate on op4, whose output is
low at the operating point, follows it between -0.015 and 1.64 V from the start. The plate on on4, whose
output is high there, is pushed to -0.74 V at the first fall, where its switch conducts backwards, and its
lowest point is still creeping up after 15 ns (-0.73, -0.51 and -0.49 V over 1.5 to 5, 5 to 10 and 10 to 15
ns). Power-up, with every node starting at 0 V, would have left that plate near 1.6 V with its output high,
so its lowest point would sit near 0 V as on the other side. So the deck (and every earlier run of it, and
the whole deck whose search gave 0 V) starts the two sides of each cell from different plate states, one
of them still drifting during the read windows. What that does to the code phases and the duty has not been
measured; a start with each plate at its output's operating voltage times the capacitive ratio is the next
thing to try.

## Open

The same floating plates are in every deck that holds the line: the line bench, the loop benches, the
whole-core fine walk and the noise bench. Their operating point tables have not been read for the plates.
The right start of the plates that face a high output is open (above), and the design question too: an off band capacitor's plate is clamped once a cycle by its
switch conducting backwards, so the load it leaves on the cell is set by that clamp, and the line bench's
band tuning and the noise bench's memory both see it. The interpolator's half-rate capacitor had the same
kind of floating plate and was given a hold device (note "Interpolator: the half-rate capacitor's plate
floated at 640 MHz"). This is listed in signoff/pending as line_band_plates.

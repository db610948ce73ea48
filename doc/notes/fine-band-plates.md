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
at DC, so the operating point search leaves it wherever its path ends. From 0 V, the plate follows the
cell output through the capacitor, goes below ground on the first falling edge, and the off switch
conducts backwards (its gate at 0 V is then above its source) and clamps it about a threshold below
ground. That is the state power-up gives, and the one the chip runs in. From 1.69 V the plate swings well
above the supply, its switch's junction is reverse biased, only subthreshold leakage brings it down over
microseconds, and the capacitor barely loads the line. Every run of the deck before the cut happened to
start from 0 V (the operating point tables of the private tt runs in build/s5, including mismatch sample 5,
print 0 for all 54 plates).

## Fix

The bench deck (benches/fine.sp) holds all 54 plates at 0 V with `.ic`, as power-up leaves them. With that,
the cut deck gives the whole deck's edges: clk_fine within 0.8 ps (mean 0.01 ps), tap 0 and tap 8 within
0.5 ps, the loop error within 0.14 ps over the last 40 cycles, and the loads 0.4 ps apart (private runs
build/s5/w_full against build/s5/w_new, the whole 132 ns walk segment at tt).

## Open

The same floating plates are in every deck that holds the line: the line bench, the loop benches, the
whole-core fine walk and the noise bench. Their operating point tables have not been read for the plates.
The design question stays open as well: an off band capacitor's plate is clamped once a cycle by its
switch conducting backwards, so the load it leaves on the cell is set by that clamp, and the line bench's
band tuning and the noise bench's memory both see it. The interpolator's half-rate capacitor had the same
kind of floating plate and was given a hold device (note "Interpolator: the half-rate capacitor's plate
floated at 640 MHz"). This is listed in signoff/pending as line_band_plates.

# Measurement errors in the finepath testbench

Three measurement faults were found and fixed in the testbench.

- The delays were first taken from tap0a, but tap0a carries the mux A output load only at codes 0 and 1, which moved the reference by 33 ps and made one step 133 ps. The reference is now ph0, the node ahead of the tap buffers, whose load does not change with the code.
- `vdd` is a parameter and not a vector, so `let vh = vdd/2` failed before the first run. The threshold is now read from the supply node after each transient.
- The runt count first forced the clock vector to zero before the settling time. If clk_fine was high at that moment, the mask created a false edge and one false runt. The mask is now applied to the detected edges, not to the waveform.

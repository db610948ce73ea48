# Select loading at a coarse carry

The retimer's opposite-edge copy holds a sample of the selected phase that can be 1.5 T old. When the selects change at a carry, that old sample belongs to the previous phase, and in some counter states it differs from the new one. A behavioural model of the two copies, run at the capture skew and select delay measured at each corner (the selects change 0.03 to 0.05 T after the phase edge reaches the retimer) and 0.03 T either side, gives these bad load states. An up carry from coarse i to i+1 fails when loaded in state i+1. A down carry from i+1 to i fails in states i+1, i+2 and i+10 (i+6 at divide by 8). Fine steps within one coarse phase never fail. A variant of the retimer testbench that loads in state 4 agrees at tt (schematic). It gave an edge 390 ps early for (3,15) to (4,0), an edge 1.46 ns late for (4,0) to (3,15), and a 0.5 ns runt for (11,0) to (10,15).

The divider therefore offers two load states, and the logic must choose between them. Here state k is the state in which phase k has just risen, so clk_logic rises at the start of state 0.

| load_pick | load is high in |
|---|---|
| 0 | state 4 |
| 1 | state 6 |

| step | load_pick |
|---|---|
| up carry from coarse 3 to 4 | 1 |
| down carry into coarse 2, 3 or 10 (2, 3 or 6 at divide by 8) | 1 |
| any other step | 0 |

The load strobe is registered in the divider, so it switches with the phases, and the retimer's select latches are open only while load is high and its delayed fine clock is low. The latches hold a one-hot decode of csel, so a change never passes through a third phase. The rule above depends on these delays, so it should be checked again once the fine path's real insertion is known.

# TSPC output dip in the divider stages

In the first sizing of the divider's TSPC flip-flop, a stage that held a low output (qb high) saw qb dip to 1.06 V on every rising clock edge at tt. This is the usual weakness of the flop. Because y is precharged high, both output-stage NMOS devices conduct for a moment after the clock rises, until y has discharged. The output inverters filtered the dip at tt, but 0.74 V leaves little margin for the other corners.

The fix makes y fall faster (evaluate devices widened from 0.84 to 1.26 um) and weakens the output pull-down stack (all three devices at 0.42 um). The dip is now 0.22 V at tt, 0.19 V at ss and 0.26 V at ff (schematic, divider testbench circuit, stage 5 holding low), with the phase output inverter also on qb. The clock buffer was widened to 2/4 um so that the flops see a clock edge well under 100 ps, because a slow clock edge makes the same race longer.

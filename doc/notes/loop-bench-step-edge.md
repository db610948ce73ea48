# The 1% frequency step landed one cycle late

The loop bench writes clk_in as a PWL and asks the model for the same run, with the step after a given
number of cycles from enable. In the first run at tt the bench stopped with "the frequency step is not
where the clock plan put it": the first short interval came one cycle after the cycle that the model
steps on.

Cycle 0 is the cycle whose next reference edge is the first after enable, so cycle n starts on clk_in edge
open_loop_cycles - 1 + n. The plan started the faster pulses one edge too late, because the first pulse of
a new group is placed one old period after the last pulse of the group before.

The plan now ends the old period one pulse earlier, so the interval after edge open_loop_cycles - 1 +
cycles_before_step is the first short one. The runs since pass the check. At tt the error jumps from
+6.1 ps on cycle 79 to +22.5 ps on cycle 80, which is what a 15.5 ps shorter period does to a locked line.

* phase_sampler, behavioural stand-in for bring-up
* blocks outside the loop, outputs held low
.subckt phase_sampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 strobe vctrl pattern0 pattern1 pattern2 pattern3
+ pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd vss
R0 pattern0 vss 1meg
R1 pattern1 vss 1meg
R2 pattern2 vss 1meg
R3 pattern3 vss 1meg
R4 pattern4 vss 1meg
R5 pattern5 vss 1meg
R6 pattern6 vss 1meg
R7 pattern7 vss 1meg
R8 early vss 1meg
R9 late vss 1meg
R10 vlow vss 1meg
R11 vhigh vss 1meg
R12 strobe vss 1meg
.ends phase_sampler

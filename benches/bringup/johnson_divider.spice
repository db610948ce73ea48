* johnson_divider, behavioural stand-in for bring-up
.subckt johnson_divider tap6 clk_in locked half_rate reset_n load_pick phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 strobe load clk_logic vdd vss
R0 phase0 vss 1meg
R1 phase1 vss 1meg
R2 phase2 vss 1meg
R3 phase3 vss 1meg
R4 phase4 vss 1meg
R5 phase5 vss 1meg
R6 phase6 vss 1meg
R7 phase7 vss 1meg
R8 phase8 vss 1meg
R9 phase9 vss 1meg
R10 phase10 vss 1meg
R11 phase11 vss 1meg
R12 phase12 vss 1meg
R13 phase13 vss 1meg
R14 phase14 vss 1meg
R15 phase15 vss 1meg
R16 strobe vss 1meg
R17 load vss 1meg
R18 clk_logic vss 1meg
.ends johnson_divider

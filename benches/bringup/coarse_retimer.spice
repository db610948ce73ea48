* coarse_retimer, behavioural stand-in for bring-up
.subckt coarse_retimer phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11
+ phase12 phase13 phase14 phase15 csel0 csel1 csel2 csel3 copy_sel load clk_fine coarse vdd vss
R0 coarse vss 1meg
.ends coarse_retimer

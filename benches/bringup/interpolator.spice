* interpolator, behavioural stand-in for bring-up
.subckt interpolator out_a out_b half_rate fine vdd vss
Ef fine vss out_a vss 1
.ends interpolator

# Self-correction that works at both division ratios

The textbook fix for an illegal Johnson state is one extra gate on the first stage's input. A search over every three-input function of the feedback and two stage outputs on stage 1, against all 256 start states, found none that kept the legal sequence and cleared every illegal state at both ratios. At half rate stages 5 to 8 are outside the loop, so a gate that relies on them does not help there.

We use a majority gate on two stage inputs instead, one inside each half of the counter. Stage 4 takes maj(S3, S1, S4) and stage 8 takes maj(S7, S5, S8). The legal sequence is unchanged, and every illegal state reaches it within 7 clocks at divide by 16 and within 6 clocks at divide by 8, so within one 40 MHz cycle. The divider testbench starts from the slowest state (S1 to S8 = 0, 1, 0, 0, 1, 0, 1, 0) in both modes.

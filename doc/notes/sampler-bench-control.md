# Sampler bench control syntax

Two ngspice control-language traps cost a few runs. Inside .control, ">" and "<" in let and if are file redirections, so comparisons silently wrote files named after the right-hand side. Use gt, lt, ge and le. Also, compose tokens such as "150e-12 -150e-12" are read as one subtraction, so the case list came out one entry short. Negative values must be put in parentheses.

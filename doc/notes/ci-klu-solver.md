# The whole-core decks spent half their time in the default solver

The loop benches and the finepath block benches ran their transients on ngspice's default sparse solver.
The fine bench first showed that KLU gives the same time points and the same edges in about half the CPU
time (note "Fine bench on the whole core", 100 ns of the core at tt: 636 s against 321 s, 4055 time
points each, no saved edge moved). So benches/core/loop.sp, benches/finepath.sp and benches/finepath_half.sp
now set `.options klu`. The noise bench keeps the default solver, because KLU breaks .noise.

We checked it on the schematic against runs of the same circuits on the default solver.

| bench, corner | default solver | KLU | figures |
|---|---|---|---|
| loop, tt | 22.3 min of transient (build/tapmux/loop_tt) | 10.4 min (build/lead/loop_klu_tt) | all 43 equal, three differ in the last printed digit |
| finepath, ss | 8.4 min (build/tapmux/fast_finepath_ss) | 6.0 min (build/lead/fp_klu_ss) | margins 349.87 / 19.915 ps in both |
| finepath_half, ss | 16.7 min (build/tapmux/fast2_half_ss) | 10.6 min (build/lead/fph_klu_ss) | margins 580.40 / 168.16 ps in both |

The KLU runs used a private copy of the circuits with the interpolator as it was in the default-solver runs.

# Line and interpolator bench: memory of its ngspice runs

## What was seen

The first `signoff sim` of the bench from a private configuration left out `--samples 0`, so signoff ran
the tt corner and the ten mismatch samples of the rows dnl_mismatch, inl_mismatch and duty_mismatch side by
side, each bench with three ngspice runs (MAADLL_WORKERS=3). Every band run of the corner and of the
samples ended with `Killed` in its log and no error of its own (build/h3/tt1, schematic). The same deck
run alone finishes in 36 s.

## Cause

Each run of the bench deck peaks at 1.68 GB of resident memory (GNU time on band4 of build/h3/tt1), about
twice a loop deck, because the deck holds the whole fine path with its loads and the kit's models for
every device. Thirty runs at once, with other jobs on the machine, needed more than the 23 GB there is, and
the kernel killed them.

## Fix

The corner runs are started with `--samples 0` and the samples with `-j 1`, and MAADLL_WORKERS sets the
runs a bench may start. In CI, where signoff runs benches and samples on every core at once and a bench
left without MAADLL_WORKERS starts four runs, the fine bench's three corners and ten samples alone could
ask for up to 8 x 4 runs of 1.7 GB at once. The CI configuration must cap it, for example with MAADLL_WORKERS=1 for every fine run,
which costs no CPU time, since the runs are independent.

The bench now caps itself: without MAADLL_WORKERS a corner starts at most two runs at once and a mismatch
sample one. With the retimer reduced to its input gates a run peaks at about 1.4 GB (note "Line and
interpolator bench: where a run's time went").

# CI: what runs outside it

The landing CI of the revision before this one was stopped at 7200 s while signoff's spec stage was still
running. We then ran `.ci/run` on a clean clone of 52b8d93, which already had the 320 MHz walk out of CI,
and read every process's own CPU count every 5 s. Every core stayed busy, with 10 to 37 ngspice processes
at a time, and the run was stopped after 58 minutes with these bench runs finished (CPU in seconds, one
corner each):

| bench | tt | ss | ff |
|---|---|---|---|
| line and interpolator, 640 MHz (fine) | 1805 | 1846 | 3358 |
| its mismatch samples at tt | 389 to 1294 a sample | | |
| loop | 1004 | 1127 | 1965 |
| loop_half | 898 | 529 | 1387 |
| line | 746 | 721 | 874 |
| model | 2367 | | |

At that rate the whole run would have taken about 95 minutes. The aim is 30 minutes, and the rows of the
specification alone (the line, loop, loop_half, fine and model benches at three corners, the ten samples,
and the fault reruns) take more than that on 8 cores, because each whole-core time point costs about five
Newton iterations over 1,461 to 2,142 transistors (note "Line and interpolator bench: where a run's time
went").

## What moved out

Each of these is a make target that runs `signoff run --only spec` on a configuration of its own, so that
signoff judges the same rows with the same limits. Those configurations stand outside signoff/, where CI
does not look, and write their corners out again.

| runs | make target | configuration |
|---|---|---|
| the line and interpolator bench at 320 MHz at tt, ss and ff, with its rows (landing, settling, lock hold, glitch, midpoint, and DNL, INL and duty at 320 MHz) | `make fine-half` | benches/core/fine_half.toml |
| the cold slow crossing (ss, 1.71 V, -40 °C) of the line bench and of the fine bench's short form | `make sweeps` | benches/core/sweeps.toml |
| the band search on the whole core (trial) and the clock gap (loop_gap) at ss and ff | `make sweeps` | benches/core/sweeps.toml |

The 320 MHz walk covers the same codes at twice the period, at the same 31 ps step, so it costs about
twice the 640 MHz walk (1002 s against 602 s of CPU at tt in the run of the note "Line and interpolator
bench: where a run's time went"). The specification puts the crossings outside CI in any case. CI keeps the
band search and the clock gap at tt, where they guard the search and the restart on every landing.

## Decks one at a time

The benches ran their own decks side by side on top of signoff's eight slots: eight line decks in each
characterisation, four in the line bench, two in each fine corner. The load average then reached 26 to 40
on 8 cores, and the same run cost more CPU the higher the load. A grid run of the line bench at 0.9 V
took 14.6 s at tt in the run on 52b8d93, 17.0 s in a run on 1d19250 with more decks side by side, and
10.4 s in a run on acf994c with one deck a bench (each of these runs stopped before its end). So
`make check` sets MAADLL_WORKERS=1, and the line and fine benches run their decks one at a time under
signoff. The characterisation keeps its eight band decks side by side. The run on acf994c had it at one
deck too, and there the model bench's line decks, and with them the fault reruns of the model bench, would
have run one after another for about half an hour each.

## CI time now

The clean-clone CI run on 9166891 ended in SIGNOFF OPEN after 5071 s on 8 cores: 4160 s of spec stage,
every failure on the pending list, and 805 s of fault reruns. Its longest bench runs were the line and
interpolator bench at ff (3409 s), its mismatch samples (314 to 1654 s each), the band search at tt (1288
s), loop at ff (1149 s) and loop_half at ff (1085 s). The fast-input form of the band search at tt, new in
that revision, took 750 s. The run on 1425355 before it took 5170 s (spec stage 4427 s, faults 622 s).

## Last runs outside CI

`make sweeps` on bf951f0, alone on the machine, met all ten of its rows in 1808 s (spec stage PASS, verdict
PARTIAL because it judges the spec group only): tap_spacing_cold 5.13 ps, dnl_cold 0.092 LSB, duty_cold
49.13 to 50.34%, no runt pulse at the cold crossing; the band search at 640 MHz calibrated with no stall
and no missing clk_logic edge at ss and ff; the fast input reached acquisition with no missing edge at ss
and ff; clock_gap 1 at ss and ff. `make fine-half` has not been run since the divider's clock select went
in (9166891). The runs below are from before it.

`make sweeps` on ddbedbd met every row it could measure: tap_spacing_cold 5.13 ps, dnl_cold 0.122 LSB,
duty_cold 49.04 to 50.59%, no runt pulse at the cold crossing, and clock_gap 1 at ss and ff. Its band
search runs at ss and ff were killed by the machine's memory limit while two other signoff runs shared it,
so the search rows gave no value there and the run ended in SIGNOFF FAIL. `make fine-half` on the same
revision lost its tt and ss runs the same way, so it too ended in SIGNOFF FAIL with its rows unmeasured.
Each target fills the machine's memory by itself, so it should run alone. Its ff run finished, alone in
band 7, and gave DNL 0.073 LSB, INL 0.141 LSB, duty 49.83 to 50.27%, no runt pulse, a midpoint error of
8.6 ps, landing margins of 209.6 and 514.9 ps, and a lock hold of 1.67 ps against the 1 ps of
fine_lock_hold_half, which stays missed at ff (4388 s of CPU).

The band search was run again alone at ss and ff with `signoff sim benches/core/sweeps.toml trial`, which
reads the rows but is not a sign-off. search_stall, search_clk_logic and search_calibrated were met at
both corners: at ss INIT kept band 0 (250 s of CPU), and at ff one trial ended in band 0 with calibrated set
(1671 s of CPU), with no stall and no missing clk_logic edge at either.

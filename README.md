# maadll

maadll is a clock phase shifter for the readout chip of a silicon timing detector, on SKY130 at 1.8 V ± 5%
and -40 to 85 °C. It takes the chip PLL's 640 MHz clock and returns a 640 MHz fine clock shifted over one
period in 16 steps of 97.7 ps, and a 40 MHz clock shifted over 25 ns in 256 steps. In half-rate mode it
takes 320 MHz and steps by 195.3 ps.

The fine stage is a charge-pump DLL of eight current-starved pseudo-differential cells. Their bias current
is linear in vctrl through a kit poly resistor and the pump current is a copy of it, so the loop gain per
cycle is x·T/(R·C) whatever the band or the lock point. Two 8:1 tap multiplexers and a current-mode
interpolator place the edge on a tap or halfway between two, and a second pair with its own interpolator
gives the code half a period later. An edge combiner raises the fine clock on the first and drops it on the
second, so both edges come from taps that the loop holds. A Johnson counter of TSPC flip-flops, clocked
from tap 6 in lock and from clk_in otherwise, divides by 16 and a retimer clocked by the fine clock adds the
fine step to its phase.
maadll_ctrl, in SystemVerilog, runs on the divider's 40 MHz clock: it searches the band, enables the pump,
watches lock, loss of lock and false lock, walks the phase codes and holds the host registers. The band
search steps up from band 0, because a line much longer than a period loses its pulses, and its dead taps,
which stay high, make it read short (note "Band search: the first trial stopped clk_logic at 640 MHz").
Out of lock the divider counts clk_in, so such a line can't stop the logic's clock either (note "Divider:
clk_logic from clk_in out of lock").

```
 clk_in ─► ref_buffer ─► dll_line (replica + 8 cells, band loads, 3 tap buffers a tap) ─► tap0..tap8
                              ▲ vbn, vbp                                     │     │
                          line_bias ◄── vctrl ◄── charge_pump ◄── pfd ◄──────┤     │ tap0, tap8
                              │ ipump   loop_filter, bias_init               │     └─► phase_sampler
                              └──────────────► charge_pump                   │
                                              tap_mux A, B and A8, B8 ◄──────┘
                                                           ▼
                                          interpolator (c, c+8) ─► edge_combiner ─► output_driver ─► clk_fine
     tap6 (clk_in out of lock) ─► johnson_divider ─► coarse_retimer (clocked by the fine clock) ─► output_driver ─► clk_coarse
                               └─► clk_logic (40 MHz) ─► maadll_ctrl (band, presets, pump enable, selects, registers)
```

## Results

The figures below come from the transistor schematic in ngspice with the kit's models, or from the C++ loop
model, which is fitted to the same schematic's blocks at the same corner in the same run. They are from a
run of `signoff run signoff/maadll.toml` by .ci/run on a clean clone, on this revision's circuits and logic. The datasheet (doc/datasheet.md) gives them with the block figures behind them. Every figure is
from the schematic line. The delay line has a first gdstk drawing (layout/), DRC and LVS clean, and with
the extracted line in the loop 640 MHz fails at every corner. At tt and ff the loop settles above the vhigh
threshold, so lock is never counted, at ss the line can't reach one period, and at tt the power is over
4 mW. The extracted line's range figures (layout/ README) are read at vctrl 1.3 V, above the lock window's
top.

| row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| lock_typical, lock: loop locks from a 0.1 ns short start | 1 | 1 | 1 | 1 | schematic, loop |
| settling: cycles to stay within 40 ps | at most 60 | 11 | 16 | 16 | schematic, loop |
| static_error (ps) | at most 40 | 2.3 | 5.4 | 1.5 | schematic, loop |
| power at 640 MHz, both outputs on 50 fF (mW) | at most 4, at tt | 3.90 | 3.49 | 4.37 | schematic, loop |
| model_phase_step (%) | at most 20 | 4.4 | 9.6 | 26.9 | model and schematic, loop (missed at ff) |
| model_frequency_step (%) | at most 20 | 3.6 | 8.4 | no value | model and schematic, loop (missed at ff: no decaying step to fit) |
| lock_half_rate | 1 | 1 | 1 | 1 | schematic, loop_half (pending at ff: the error still wanders) |
| static_error_half_rate (ps) | at most 40 | 13.5 | 15.6 | 1.4 | schematic, loop_half |
| range_640 (MHz) | at least 640 | 996 | 879 | 1069 | schematic, line |
| range_320 (MHz) | at most 320 | 72.8 | 97.8 | 33.6 | schematic, line |
| band_overlap (%) | at least 10 | 98.2 | 95.6 | 99.5 | schematic, line |
| bandwidth_640, every covering band (MHz) | 8 to 40 | 19.2 to 23.4 | 8.56 to 13.8 | 33.8 to 38.5 | model, model |
| bandwidth_320, every covering band (MHz) | 4 to 30 | 12.9 to 14.8 | 7.22 to 8.78 | 23.2 to 26.3 | model, model |
| cold_start at 640 and 320 MHz (µs) | at most 10 | 1.8 / 6.6 | 1.78 / 5.4 | 2.4 / 6.6 | model, model |
| logic_bench, logic_cases | 0 failed, at least 6 cases | 0, 8 | | | model, logic |
| reset_known | 0 unknown outputs | 0 | | | RTL in Icarus, reset |
| tap_spacing, project row (ps) | at most 8 | 3.8 | 3.3 | 4.2 | schematic, line |
| dnl, fine code at 640 MHz (LSB) | at most 0.5 | 0.094 | 0.109 | 0.094 | schematic, fine |
| inl, endpoint (LSB) | at most 0.8 | 0.063 | 0.119 | 0.083 | schematic, fine |
| duty at every fine code, 640 MHz (%) | 45 to 55 | 49.59 to 50.62 | 49.43 to 50.51 | 49.99 to 50.87 | schematic, fine |
| glitch_free: runt clk_fine pulses over the walk, 640 MHz | 0 | 0 | 0 | 0 | schematic, fine |
| dnl_mismatch / inl_mismatch, samples at tt that found their lock point (LSB) | 0.5 / 0.8 | 0.147 to 0.465 / 0.184 to 0.465 (9 of 10: sample 4 found no lock point; pending) | | | schematic, fine |
| duty_mismatch, samples at tt that found their lock point (%) | 45 to 55 | 47.24 to 56.25 (the same 9 of 10, pending) | | | schematic, fine |
| land_early / land_late, project rows, 640 MHz (ps) | at least 50 | 158.1 / 187.3 | 277.8 / 56.8 | 78.3 / 279.9 | schematic, fine |
| fast_input_clk_logic / fast_input_acquired, project rows, 1.45 times the top of the range | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | schematic, trial_fast (ss and ff: make sweeps on bf951f0) |
| pfd_power, project row (mW) | at most 0.3, at tt | 0.285 | | | schematic, loop |
The table's figures come from the benches of one clean-clone CI run, on 9166891, read from its bench
folders, except the fast input at ss and ff (make sweeps on bf951f0). It ended in SIGNOFF OPEN after 5071 s on 8 cores, every item
that failed being on the pending list. The 320 MHz walk, the cold slow crossing, and the band search, the
fast input and the clock gap at ss and ff run outside CI in `make fine-half` and `make sweeps` (note "CI:
what runs outside it"); the 320 MHz landing rows were last read in the clean-clone CI run on f6b69d2 (375.9 /
343.4, 585.9 / 146.9 and 209.7 / 518.9 ps at tt, ss and ff).

This revision takes clk_fine's fall from code c + 8 through a second mux pair, interpolator and edge
combiner, puts a restoring stage behind each mux and slope stages ahead of each interpolator's mixing
node, and gives ref_buffer a starved output stage that follows the cells. The fine codes are read at the
loop's own lock point. The duty sits within 49.4 to 50.9% at every corner, no walk has a runt pulse, and
every landing margin holds its 50 ps floor. The PFD takes 0.285 mW, and the core 3.90 mW at tt. The
divider counts clk_in out of lock, so an input far above the range no longer stops the logic before it
reports (note "Divider: clk_logic from clk_in out of lock"). With mismatch, one sample of ten holds the line
more than T/4 off T and the others up to 103 ps, so DNL reaches 0.46 LSB and duty 56.3% there (pending
dnl_mismatch, duty_mismatch and static_error_mismatch). The 320 MHz loop at ff locked in this run, but its
error still wanders by up to 9 ps, with a dip at cycles 65 to 67 where the run on 1425355 swung to +56 ps
(pending lock_half_rate and pfd_half_rate_slip); the PFD, pump and line did not change. At ss, 1.71 V
and -40 °C, where band 0 at vcal loses its pulses, the line and interpolator bench takes band 0 from INIT's
vote at the window top as maadll_ctrl does, and gave dnl 0.092 LSB, duty 49.13 to 50.34% and no runt
pulse, with tap_spacing 5.13 ps (make sweeps on bf951f0, which met all ten of its rows).
The transistor loop overshoots the phase step more than the model does (model_phase_step 26.9% at ff), the
1% frequency step at ff gives no decaying step to fit, and the loops' 20-cycle means still move by up to
8.3 ps when their static error is read where they lock (pending loop_drift). The loop figures moved between
this run and the one on 1425355 (static error 5.3 / 7.8 / 3.4 ps there, model_frequency_step 32.7 / 38.2 /
81.1%), although on the loop's path only tap 6's buffer and clk_in gained a gate input; on loops whose
means still move that much they are not settled figures. Jitter, coarse codes and the logic's flow have no CI figure. signoff/pending lists these
and the project rows still missed, each with its reason.

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is the loop bench at tt on the schematic, as `make loop` draws it: the per-cycle error of tap 8
against tap 0 one period later, on transistors and in the model, through the 0.1 ns phase step and the 1%
frequency step.

## Using it

The project needs ngspice, g++, make, gnuplot, Verilator, Icarus Verilog, gdstk for the layout script and the `signoff` command, which
judges the benches against the specification's locked limits. Only a run that ends in SIGNOFF PASS is signed
off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending, which every run
prints.

| command | what it does |
|---|---|
| `make check` | builds the benches and the loop model with maadll_ctrl through Verilator, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make loop` | runs the 640 MHz loop bench at tt and draws doc/plots/lock_transient.png |
| `make loop-half`, `make loop-gap` | the 320 MHz loop and the clock-gap run at tt |
| `make loop-lag` | the line started 0.1 ns long at tt, a recorded run outside CI (doc/plots/lag_transient.png) |
| `make reset-bench` | the Icarus reset run of maadll_ctrl |
| `make fine-bench` | the line and interpolator bench at 640 MHz at tt alone, while working (CI runs it at every corner and on the ten samples) |
| `make fine-half` | the line and interpolator bench at 320 MHz at every corner, a recorded run outside CI, whose rows signoff judges there (benches/core/fine_half.toml) |
| `make sweeps` | the cold slow crossing of the line and fine benches, and the band search, the fast input and the clock gap at ss and ff, a recorded run outside CI judged by signoff (benches/core/sweeps.toml) |
| `make fine` | the whole-core fine walk at tt and ss, a recorded run outside CI that cross-checks the line and interpolator bench (about 35 minutes for both corners side by side) |
| `make noise` | the random jitter estimate at ss, a recorded run outside CI |
| `make pump-transient` | the PFD's net charge a cycle at zero phase error behind three pumps and bias_init's presets, at every corner and both ends of the temperature range, a recorded run outside CI (no row reads them) |
| `make trial-full` | the band search on the whole core at 640 MHz with every cycle of every stretch run, a recorded run outside CI (CI runs the short form, trial) |
| `make gds`, `make gds-png` | draws the dll_line slice and line into build/gds with gdstk, and the slice's picture in doc/img |

The check and loop targets first install any missing Debian package (make, g++, gnuplot, verilator,
iverilog), and gdstk from PyPI, through scripts/install_deps.sh, so they run on a fresh machine of this kind. `bash .ci/run` does the same, runs
`make check` and prints its wall time. `make BIN=build/NAME/bin all` builds into a folder of its own, and
`signoff sim signoff/maadll.toml BENCH --corner tt -D bin=build/NAME/bin` runs one bench on that build.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and maadll_core.spice, which ties them together |
| rtl/ | maadll_ctrl in SystemVerilog |
| benches/ | ngspice block benches and the deck bodies of the command benches (line_run.sp of the line bench, fine.sp of the line and interpolator bench); core/ holds the whole-core loop, fine and noise decks and the configurations of the runs kept out of CI, blocks/ the characterisation decks of the loop model, logic/ the Icarus reset bench, bringup/ the behavioural stand-ins the loop was first closed on |
| model/ | the C++17 loop model, its closure around the Verilated maadll_ctrl, and the model and logic benches |
| meas/ | C++17 measurement code: the deck runner (one deck or a set side by side), the block characterisation, the line, fine and transistor loop benches, edges, settling fits and power |
| tests/ | unit tests on synthetic edges and made-up deck output (cases/ holds the small decks they run), and faults/ the planted test bugs |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| layout/ | the gdstk script of the delay line, its extraction-factor deck and its README |
| doc/ | datasheet, design review, failure notes, plots and the layout picture |
| scripts/ | install_deps.sh, which installs the Debian packages and the PyPI package the build needs |

# maadll

maadll is a clock phase shifter for the readout chip of a silicon timing detector, on SKY130 at 1.8 V ± 5%
and -40 to 85 °C. It takes the chip PLL's 640 MHz clock and returns a 640 MHz fine clock shifted over one
period in 16 steps of 97.7 ps, and a 40 MHz clock shifted over 25 ns in 256 steps. In half-rate mode it
takes 320 MHz and steps by 195.3 ps.

The fine stage is a charge-pump DLL of eight current-starved pseudo-differential cells. Their bias current
is linear in vctrl through a kit poly resistor and the pump current is a copy of it, so the loop gain per
cycle is x·T/(R·C) whatever the band or the lock point. Two 8:1 tap multiplexers and a current-mode
interpolator place the edge on a tap or halfway between two. A Johnson counter of TSPC flip-flops, clocked
from tap 6, divides by 16 and a retimer clocked by the fine clock adds the fine step to its phase.

```
 clk_in ─► ref_buffer ─► dll_line (replica + 8 cells, band loads, 3 tap buffers a tap) ─► tap0..tap8
                              ▲ vbn, vbp                                     │     │
                          line_bias ◄── vctrl ◄── charge_pump ◄── pfd ◄──────┤     │ tap0, tap8
                              │ ipump   loop_filter, bias_init               │     └─► phase_sampler
                              └──────────────► charge_pump                   │
                                                      tap_mux A, B ◄─────────┘
                                                           ▼
                                                      interpolator ─► output_driver ─► clk_fine
                  tap6 ─► johnson_divider ─► coarse_retimer (clocked by the fine clock) ─► output_driver ─► clk_coarse
                               └─► clk_logic (40 MHz)
```

## Results

Every figure below is from a transistor schematic (no layout has been drawn yet), simulated in ngspice 45
with the kit's models by `signoff sim signoff/maadll.toml BENCH --corner CORNER`. No figure here comes from
the model or from an extracted layout, because neither exists yet.

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| lock_typical, lock: loop locks from a 0.1 ns short start | 1 | 1 | 1 | 1 | schematic, loop bench |
| settling: cycles to stay within 40 ps | at most 60 | 14 | 18 | 10 | schematic, loop bench |
| static_error: mean error over the last 20 cycles (ps) | at most 40 | 3.0 | 15.4 | 3.9 | schematic, loop bench |
| power at 640 MHz, both outputs on 50 fF (mW) | at most 4, at tt | 3.49 | 3.11 | 3.90 | schematic, loop bench |
| range_640: highest input frequency (MHz) | at least 640 | 1006 | 884 | 1082 | schematic, line bench |
| range_320: lowest input frequency (MHz) | at most 320 | 78.4 | 104.4 | 37.8 | schematic, line bench |
| band_overlap: smallest overlap of adjacent bands (%) | at least 10 | 98.0 | 95.3 | 99.4 | schematic, line bench |
| clock_gap (project row): tap 8 and clk_logic run after a 100 ns gap | 1 | 1 | 1 | 1 | schematic, loop_gap bench |

The loop bench starts every corner with the line 96 to 97 ps short, after a search that finds the start point
by itself. Every lock lands in band 0 at 640 MHz, with vctrl between 0.92 and 0.97 V. The rows for the
half-rate loop, DNL, INL, duty, glitch-free code changes, coarse codes, jitter, bandwidth, cold start, the
model comparison and the logic have no figure yet. They are listed in signoff/pending with the reason.

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is the loop bench at tt on the schematic, as `make loop` writes it: the per-cycle error of
tap 8 against tap 0 one period later, and vctrl. Cycle 0 is the first after enable. The line bias current
against vctrl and the power of every block are in the datasheet (doc/datasheet.md).

## Using it

The project needs ngspice, g++, make, gnuplot and the `signoff` command, which judges the benches against
the specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in signoff/pending, which every run prints.

| command | what it does |
|---|---|
| `make loop` | runs the typical closed loop on transistors and writes doc/plots/lock_transient.png (signoff sim reports the open model rows of that bench as an ignored error) |
| `make check` | builds the measurement code, runs its tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

Both targets first install any missing Debian package (make, g++, gnuplot) through scripts/install_deps.sh, so they run on a fresh machine of this kind. `bash .ci/run` does the same and runs `make check`. Other targets run single benches while
working, for example `make loop-lag` (the line started 0.1 ns long) and `make pfd-ss`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and maadll_core.spice, which ties them together |
| benches/ | ngspice testbenches, one per block or loop case; bringup/ holds the behavioural stand-ins the loop was first closed on |
| meas/ | C++17 measurement code (edge crossings, pairing by count, settling, static error, power, duty cycle, code linearity) |
| tests/ | tests of the measurement code on synthetic edges |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes and plots |
| scripts/ | install_deps.sh, which installs the Debian packages the build needs |

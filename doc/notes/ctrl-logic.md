# maadll_ctrl

maadll_ctrl runs on clk_logic (40 MHz, one cycle is 25 ns) and drives the core's band, presets, pump enable and tap selects from the host registers and the phase sampler. It is split into four files under rtl/:

| file | contents |
|---|---|
| maadll_ctrl.sv | top level, host registers, reset and vctrl-flag synchronisers |
| maadll_ctrl_sequencer.sv | start-up, band search, lock, loss of lock, false lock, time-out |
| maadll_ctrl_walker.sv | code walker, Gray selects, load_pick |
| maadll_ctrl_sync.sv | two-flop synchroniser with asynchronous clear |

Every output to the core comes straight from a flip-flop, so nothing the analog side sees can glitch. pattern, early and late are used as they arrive, because the sampler updates them half a cycle away from the rising edge. vlow and vhigh come from asynchronous comparators and pass two flip-flops first.

## Sequencer

| state | init | cal_hold | enable | leaves after |
|---|---|---|---|---|
| INIT | 1 | 0 | 0 | 20 cycles, to SEARCH, or to PRESET with band_override |
| SEARCH | 0 | 1 | 0 | three trials of 8 settling cycles and 16 samples |
| PRESET | 1 | 0 | 0 | 16 cycles |
| ACQUIRE | 0 | 0 | 1 | 32 good samples in a row (LOCKED) |
| LOCKED | 0 | 0 | 1 | loss of lock or false lock (back to PRESET) |
| FAILED | 1 | 0 | 0 | recalibrate, or enable cleared and set |
| STOP | 1 | 0 | 0 | enable set |

init is registered as the complement of (pump on or cal_hold), so vctrl is driven in every state and on every transition. Reset puts the sequencer in INIT, and because enable resets to 1 the part calibrates itself after reset.

INIT's last 16 cycles vote on the tap pattern at the window top in band 0. A sample votes long when the line is long or tap 6 is high, which puts the line past about 0.6 of a period. On at least 9 of the 16 samples the input is near or above the top of the range, where only band 0 can serve and a band-0 trial at vcal would lose its pulses, so the search is skipped and band 0 goes straight to PRESET. The loop then locks, or the time-out ends it in cal_failed for an input above every band. Otherwise the search steps up from band 0 with vctrl at vcal, one trial a band, and keeps the band below the first one that reads long (band 0 when band 0 is long, band 7 when no band is). A sample is long when the pattern holds a 1 followed by a 0 on adjacent taps 1 to 8, and a trial waits 8 cycles and is long on at least 9 long samples of the next 16. A line that is long from band 3 up gives the trials 0, 1, 2 and 3 and ends at band 2, in 96 cycles (2.4 µs), and eight trials take 192 cycles (4.8 µs).

We step up rather than bisect because the line loses its pulses once it is much longer than a period, and its dead taps stay high, so it reads short. The divider that makes clk_logic ran from tap 6 in every state when this was written, and now runs from clk_in out of lock (note "Divider: clk_logic from clk_in out of lock"). At 640 MHz and vcal, band 4 is about 1.3 periods at tt and its pulses die after tap 6; a trial there stopped our own clock for good, and would now read a wrong pattern (note "Band search: the first trial stopped clk_logic at 640 MHz"). Stepping up, a trial is never more than one band past the one kept. The INIT vote keeps an input near or above the top of the range out of a band-0 trial at vcal, where its line would be 1.4 to 1.75 times longer than at the window top.

A good sample has early, late and both synchronised vctrl flags low. A bad sample clears the lock count. In LOCKED we keep the last 8 samples, and 4 bad ones among them set lock_lost. False lock uses taps 1, 2, 3, 5, 6 and 7 only, since taps 4 and 8 read at random in lock, and 4 hits among the last 8 samples with the pump on set false_lock_seen. Both restart from PRESET with the same band. A false lock out of LOCKED sets lock_lost as well: after a 100 ns gap in clk_in the line is about three periods long, the pattern reads as two periods at once and the false-lock count fills before vlow has passed its two synchroniser flops, so without this the host would never see the loss of lock (the logic bench's gap case showed it).

The time-out counts from the edge where the search (or the override) ends. If lock has not been declared 160 cycles (4 µs) later, cal_failed is set and the pump stays off. A false-lock restart before lock keeps counting, while a restart out of LOCKED starts a fresh count.

## Code walker

The code {coarse, fine} moves one step a cycle toward the phase register, the shorter way round, with a tie (a distance of 128, or 64 at half rate) going up. At half rate the code has 7 bits, wraps at 128 and coarse_sel[3] stays 0. For fine code c = 2k + h, sel_a is the Gray code of k and sel_b that of (k + h) mod 8, so every step flips exactly one select bit. copy_sel is fine[3] and coarse_sel the coarse code.

load_pick is registered with the step it belongs to. It is 1 for an up carry from coarse 3 to 4 and for a down carry into coarse 2, 3 or 10 (2, 3 or 6 at half rate), and 0 in every other cycle, idle cycles included. The reason is in retimer-load-pick.md.

## Registers

The host port writes on reg_write at the rising edge of clk_logic. reg_rdata is combinational from reg_addr and the registers, and a read changes nothing. Bits not listed read 0 and ignore writes.

| address | bits | field | reset | access |
|---|---|---|---|---|
| 0 | 0 | enable | 1 | read, write |
| 0 | 1 | recalibrate | 0 | write 1 starts from INIT, reads 0 |
| 0 | 2 | band_override | 0 | read, write |
| 1 | 2:0 | band | 0 | reads the band in use, a write sets the override value |
| 2 | 7:4 | coarse target | 0 | read, write |
| 2 | 3:0 | fine target | 0 | read, write |
| 3 | 0 | locked | 0 | read |
| 3 | 1 | calibrated | 0 | read |
| 3 | 2 | cal_failed | 0 | read |
| 3 | 3 | false_lock_seen | 0 | read, write 1 to clear |
| 3 | 4 | lock_lost | 0 | read, write 1 to clear |
| 3 | 5 | half_rate | port | read |

A flag raised in the same cycle as its write-1-to-clear stays set. Setting enable again, or writing recalibrate with enable set, clears locked, calibrated and cal_failed and starts a new band search. Clearing enable clears locked at once, but calibrated and cal_failed keep their values until the next start. A write of recalibrate with enable = 0 only stops the loop, like any other clear of enable. The override value and band_override are taken when INIT ends, so a change while the loop runs waits for the next start. The phase register reads back bit 7 as written at half rate, although the walker ignores it there.

## Checks that were run

| check | result |
|---|---|
| `verilator --lint-only -Wall --top-module maadll_ctrl rtl/*.sv` | no warning |
| `iverilog -g2012 -Wall` on rtl/*.sv | no warning |
| `yosys -p "read_slang rtl/*.sv; synth -top maadll_ctrl"` | 554 cells, 94 of them flip-flops |
| reset bench, see ctrl-reset-release.md | unknown_outputs = 0, release_ns = 75 |
| benches/logic/reset_smoke_tb.sv in Icarus 13 and Verilator 5 | 0 failures |

The smoke bench is a directed check around a crude line model and no substitute for the logic bench. It checks the trials and length of the band search, lock, loss of lock and false lock with a polling host, the write-1-to-clear flags, the 160-cycle time-out, init whenever the pump is off and cal_hold is low, enable cleared and set, band override, both end bands, a line already long at the window top, and a walk in both modes across the wrap and every carry that load_pick names, with the outputs compared each cycle against a reference copy of the code. Its clock stops while the model line is over 1.3 periods, as the divider's does on transistors at 640 MHz, so a search that tries such a line hangs until the bench's watchdog. `make ctrl-smoke` runs it in Icarus, and `make test` runs it before the unit tests.

Note that $countones in Icarus 13 miscounts a concatenated argument ($countones({3'd1, 3'd0}) gives 14), so the bench tests for a single flipped bit with x & (x - 1).

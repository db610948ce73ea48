# maadll datasheet

maadll shifts the phase of the chip PLL's 640 MHz clock in 16 fine steps of T/16 (97.7 ps) and returns a
40 MHz clock shifted over 25 ns in 256 steps. At half rate it takes 320 MHz, steps by 195.3 ps and gives
128 codes. It runs from 1.8 V ± 5% between -40 and 85 °C on SKY130.

Every figure in this datasheet is from the transistor schematic in ngspice with the kit's models, run by
`signoff sim signoff/maadll.toml BENCH --corner CORNER` on the netlists of this revision. The corners are
the specification's: tt (1.8 V, 27 °C), ss (1.71 V, 85 °C, high R and C) and ff (1.89 V, -40 °C, low R and
C). Nothing here comes from the loop model or an extracted layout, because neither exists yet.

## Ports

| port | direction | function |
|---|---|---|
| clk_in | in | 640 or 320 MHz reference from the chip PLL |
| clk_fine | out | shifted 640 or 320 MHz clock, drives 50 fF |
| clk_coarse | out | shifted 40 MHz clock, drives 50 fF |
| clk_logic | out | unshifted 40 MHz clock of the logic and host port |
| rst_n | in | asynchronous reset, released synchronously inside |
| half_rate | in | 320 MHz mode, changed only while rst_n is low |
| reg_addr[1:0], reg_wdata[7:0], reg_write, reg_rdata[7:0] | in, out | host register port on clk_logic |
| vdd, vss | supply | 1.8 V ± 5% |

The register port and everything behind it belong to maadll_ctrl, which is not built yet. The analog core
(circuits/maadll_core.spice) exposes the controls that maadll_ctrl will drive, and the loop benches drive
them from static levels through 1 kΩ: band[2:0], enable, init, cal_hold, the Gray-coded selects sela[2:0]
and selb[2:0], copy_sel, the coarse code csel[3:0], load_pick and reset_n. Its status outputs are
pattern[7:0], early, late, vlow and vhigh. Each block has its own supply pin so that the benches can read
power block by block.

## Registers

| address | register | fields |
|---|---|---|
| 0 | control | enable, recalibrate (self-clearing), band_override |
| 1 | band | band[2:0], calibrated value or override |
| 2 | phase | coarse[3:0], fine[3:0] target |
| 3 | status | locked, calibrated, cal_failed, false_lock_seen, lock_lost, half_rate |

lock_lost is sticky and is cleared by writing 1 to its bit in register 3. A read never clears it, because
the host port has no read strobe and a host that leaves the address at 3 would otherwise clear the flag one
clk_logic cycle after it was set.

Whenever the pump is off and cal_hold is not asserted, maadll_ctrl keeps init asserted, so bias_init holds
vctrl at the top of the window. This includes the state after cal_failed and the state with enable cleared.
Without it vctrl floats, leakage walks it out of the window within milliseconds, the line stops and
clk_logic with it, and the host can no longer reach the registers.

## Operation

The line locks tap 8 to tap 0 plus one period. At enable the line must be short, and the PFD ignores
reference edges until the first feedback edge has passed, so each feedback edge pairs with the next
reference edge and the line lengthens toward one period. bias_init presets vctrl to the window top
(1.23 V at tt) for that reason, and to vcal (0.90 V at tt) during the band search.

The fine code c = 2k + h selects tap k on mux A and tap k + h on mux B. The select buses are Gray codes of k
and of (k + h) mod 8, in the order 0, 1, 3, 2, 6, 7, 5, 4, and a mux B select of 0 means tap 8, which stands
for tap 0 one period later. The selects are loaded while load is high, on out_a's falling edge delayed by a
replica of a line cell.

The coarse selects and copy_sel are loaded in one of two counter states, chosen by load_pick. maadll_ctrl
must set load_pick to 1 for an up carry from coarse 3 to 4 and for a down carry into coarse 2, 3 or 10 (2, 3
or 6 at divide by 8), and to 0 for every other step. In those states the old and the new phase agree.

When clk_in stops in lock, DN stays on and vctrl falls. Below about 0.35 V (0.2 vdd) line_bias steers a
fixed 20 µA into the starving bias, so the line keeps passing clk_in when it returns, the divider keeps
clocking the logic, and the sequencer can restart from the shortest delay. Inside the window this current
is dumped, so it does not touch the loop gain.

## Results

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

## Block figures

### Line bias current (R1)

Bias current sunk from ipump against vctrl, line bench.

| vctrl (V) | 0.5 | 0.7 | 0.9 | 1.1 | 1.3 |
|---|---|---|---|---|---|
| tt (µA) | 3.9 | 11.7 | 19.7 | 27.8 | 36.0 |
| ss (µA) | 4.7 | 11.5 | 18.3 | 25.3 | 32.1 |
| ff (µA) | 2.4 | 11.6 | 21.1 | 30.8 | 40.7 |

The slope is close to 1/24 kΩ between 0.7 and 1.3 V at every corner. The line bench also reads the loop
gain per cycle at the lock point nearest vcal, from the line's delay slope, the bias current and the
0.45 pF filter.

| α at the lock point | tt | ss | ff |
|---|---|---|---|
| 640 MHz, band 0 | 0.120 | 0.082 | 0.175 |
| 320 MHz | 0.282 | 0.200 | 0.410 |

The bandwidth rows need α between 0.075 and 0.32 at 640 MHz and between 0.076 and 0.44 at 320 MHz. These
are line-bench estimates, not the model bench's figures, which do not exist yet.

### Power by block at tt and 640 MHz (R3)

Mean supply power over the last 20 locked cycles of the loop bench at tt, each block on its own supply.

| block | mW | block | mW |
|---|---|---|---|
| dll_line (cells, 27 tap buffers, dummies) | 1.507 | pfd | 0.599 |
| line_bias | 0.181 | charge_pump | 0.191 |
| ref_buffer | 0.081 | bias_init | 0.021 |
| tap_mux | 0.192 | phase_sampler | 0.111 |
| interpolator | 0.118 | johnson_divider | 0.206 |
| output drivers (two, 50 fF each) | 0.164 | coarse_retimer | 0.119 |
| total | 3.489 | | |

The PFD is over its share of the budget, because both clock paths run through five inverters at 640 MHz.
maadll_ctrl's power will be added from its flow report once it exists.

### Tuning range, line bench

| figure | tt | ss | ff |
|---|---|---|---|
| highest frequency, band 0 at 1.3 V (MHz) | 1006 | 884 | 1082 |
| lowest frequency, band 7 at 0.5 V (MHz) | 78.4 | 104.4 | 37.8 |
| smallest overlap of adjacent bands (%) | 98.0 | 95.3 | 99.4 |
| 640 MHz lock point in band 0 (V) | 0.925 | 0.918 | 0.966 |

### PFD (R10), pfd bench at 640 MHz

| figure | tt | ss | ff |
|---|---|---|---|
| up and dn pulses a cycle at offsets +100, 0 and -100 ps | 1 and 1 | 1 and 1 | 1 and 1 |
| overlap of up and dn at +100 / 0 / -100 ps (ps) | 210 / 222 / 218 | 276 / 292 / 287 | 162 / 170 / 166 |
| net up minus dn at +100 / 0 / -100 ps (ps) | 106 / 2.5 / -99 | 105.5 / 2 / -97 | 106.5 / 2.5 / -98.5 |
| first pulse after enable is dn, with the line 100 ps short | yes | yes | yes |

### Charge pump and bias_init, pump bench

| figure | tt | ss | ff |
|---|---|---|---|
| up-dn mismatch at 20 µA, vctrl 0.5 / 0.9 / 1.3 V (%) | -0.6 / -1.0 / -2.0 | -0.8 / -1.3 / -4.7 | 0.3 / -0.2 / -1.6 |
| up-dn mismatch at 40 µA, vctrl 0.5 / 0.9 / 1.3 V (%) | -1.4 / -2.0 / -5.9 | -2.0 / -3.4 / -21.5 | -0.9 / -1.4 / -2.9 |
| net charge behind the PFD at zero error, 0.5 / 0.9 / 1.3 V (ps) | -1.1 / -7.9 / -16.0 | -6.9 / -12.0 / -30.8 | 3.4 / -5.5 / -13.2 |
| pump power at 20 µA (µW) | 164 | 145 | 187 |
| preset with init / cal_hold (V) | 1.227 / 0.900 | 1.166 / 0.855 | 1.289 / 0.945 |
| settling of 0.45 pF to 1 mV, init / cal_hold (ns) | 212 / 221 | 260 / 320 | 183 / 152 |
| loop filter (pF) | 0.455 | 0.520 | 0.395 |

The pump misses its 4% mismatch budget at the top of the window at 40 µA, worst at ss, where the PMOS
cascode runs out of headroom at 1.71 V. The 640 MHz lock points sit near 0.92 V, where it is inside budget.

### Other blocks

These figures are from each block's own bench, run at each corner on the netlists of this revision. Their inputs come from bench sources shaped by kit inverters, not from the line.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| sampler | wrong outputs over its cases | 0 | 0 | 0 |
| sampler | lock window, late / early (ps) | 90 / 90 | 90 / 130 | 70 / 50 |
| sampler | vlow / vhigh thresholds (V) | 0.50 / 1.28 | 0.47 / 1.22 | 0.52 / 1.34 |
| sampler | power (µW) | 121 | 109 | 132 |
| finepath | largest step error (ps) | 2.8 | 6.0 | 2.8 |
| finepath | DNL / INL estimate (LSB) | 0.028 / 0.014 | 0.061 / 0.038 | 0.028 / 0.015 |
| finepath | worst duty at the 50 fF output (%) | 47.9 | 46.5 | 47.2 |
| finepath | runt pulses in the select walk | 0 | 4 | 0 |
| finepath | muxes and interpolator / driver power (µW) | 319 / 154 | 310 / 134 | 316 / 167 |
| divider | wrong observations (sequence, ratio, strobes, self-correction) | 0 | 0 | 0 |
| divider | power (µW) | 208 | 189 | 223 |
| retimer | misplaced 40 MHz edges over its codes and four carries | 0 | 0 | 0 |
| retimer | power (µW) | 122 | 112 | 134 |

The select walk in the finepath bench still puts runt pulses on clk_fine at ss: the select flops and the
decoder take 180 to 300 ps from the loading edge, and the change lands after the taps start to rise on
down-steps with h = 0. The retimer bench assumes 250 ps from tap 0 to the fine clock, and the load_pick rule
above rests on it.

## What was not run

No layout is drawn, so nothing is extracted. The loop model, maadll_ctrl, its benches and its flow are not
built. The whole-core fine, coarse, noise and half-rate loop benches are not written, so DNL, INL, duty,
glitch-free code changes, coarse codes, jitter, bandwidth and cold start have no figure from the whole core.
No mismatch sample has been run, and the blocks have not been run at the crossings of the ranges (ss cold,
ff hot at low supply). signoff/pending lists each of these.

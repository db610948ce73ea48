# Reset release of maadll_ctrl and the divider

clk_logic is made by johnson_divider from tap 6, so the logic has no clock of its own. While rst_n is low the divider's TSPC stages hold qb high, p0m stays low and clk_logic sits high. The divider therefore takes rst_n directly, asserted and released asynchronously. Its self-correction clears any partial state left by a release near a tap 6 edge within one 40 MHz cycle, so it needs no synchroniser.

maadll_ctrl asserts its own reset asynchronously from rst_n and releases it through two flip-flops on clk_logic (maadll_ctrl_sync in rtl/). Its flops see reset removal a whole clk_logic cycle after an edge, so recovery and removal timing is met like any other path, and the sequencer, registers and walker all leave reset on the same edge.

If we synchronised the divider's reset on clk_logic as well, the release would wait for a clk_logic edge that the reset itself stops, and the part would stay in reset with a dead host port after every power-up. A reset test with a free bench clock can't show that, so the reset bench clocks the logic from a stand-in for the divider that behaves as the transistor one does in reset.

## Reset bench

benches/logic/reset_tb.sv holds the stand-in (eight stages, divide by 16 or by 8, clocked by a 640 or 320 MHz tap 6 clock, reset by rst_n) and four runs of maadll_ctrl: both modes, each clocked either by the stand-in or by a free 40 MHz bench clock that keeps running through reset. Every input is driven to a known value from time zero. rst_n stays high for the first 7 ns, so every flop starts undefined, as on a real power-up.

Each run applies two 100 ns rst_n pulses, one at power-up and one in the middle of the band search. The host holds a write of 0x01 to the phase register through each pulse. reg_rdata at address 2 turns to 0x01 on the first clk_logic edge that the logic acts on, and release_ns is the time from rst_n rising to that change, the worst over both pulses and both modes of the divider runs. The run then checks that the sequencer moves on to the band search (cal_hold high, init low).

unknown_outputs counts output bits that are X or Z, with reg_rdata read at all four addresses, 10 ns before each rst_n rise and four clk_logic cycles after each release, summed over the four runs. A run that can't release, a stand-in that lets clk_logic move during reset, or a missing port makes `make -s reset-bench` fail instead of printing a figure.

## Results

From `signoff sim signoff/maadll.toml reset -D bin=build/ctrl/bin --out build/ctrl/signoff` on the RTL in rtl/:

| figure | value | limit |
|---|---|---|
| unknown_outputs | 0 | at most 0 |
| release_ns | 75 | at most 1000 |

The 75 ns are three clk_logic edges. The stand-in's first rising edge comes 16 tap 6 periods (8 at half rate) after rst_n rises, the second edge releases the synchroniser and the third is the first the logic acts on. The same bench also gives 0 and 75 ns on the Yosys gate netlist of maadll_ctrl.

We checked that the bench catches the fault it is there for. With the stand-in reset from maadll_ctrl's synchronised reset, both divider runs report the logic still in reset after 2 µs and the command exits non-zero. A walker flop left without reset gives unknown_outputs = 4, and a port missing from maadll_ctrl stops the build.

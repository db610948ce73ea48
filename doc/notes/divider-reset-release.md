# Divider reset from rst_n, transistor run

johnson_divider takes reset_n straight from rst_n, asserted and released with no clock. While reset_n is low every TSPC stage holds qb high, p0m stays low and clk_logic sits high, so a release synchronised on clk_logic would wait for an edge that the reset itself stops. The divider needs no synchroniser of its own. From the all-zero reset state only stage 1 changes on the first tap 6 edge, so a release that lands close to an edge at worst starts the count one period later.

The divider bench now runs this on transistors. In its first two runs (640 and 320 MHz) the bench's tap 6 clock runs from the start, reset_n is held low for 100 ns and then released at 100 ns, about 200 ps before a bench clock edge. The bench checks that clk_logic stays above 0.9 vdd with less than 0.1 vdd of swing from 20 ns until 1 ns before the release, then measures the time from reset_n crossing vdd/2 to the first clk_logic rising edge. The same runs then go through the existing checks of the phase sequence, the strobe, the load pulses and the divide ratio.

| corner | clk_logic_in_reset_v (V) | first rise at 640 MHz (ns) | first rise at 320 MHz (ns) | ratio after release | errors |
|---|---|---|---|---|---|
| tt | 1.80 | 24.2 | 22.7 | 16 and 8 | 0 |
| ss | 1.71 | 24.4 | 22.9 | 16 and 8 | 0 |
| ff | 1.89 | 24.1 | 22.5 | 16 and 8 | 0 |

These are from `signoff sim signoff/maadll.toml divider --corner C` on the schematic. first_toggle_ns prints the later of the two runs, and the row divider_reset_release holds it to 1000 ns. The first rise comes 16 tap 6 periods after the release at 640 MHz and 8 at 320 MHz, each with the first edge after the release counted. clk_logic_in_reset_v is the lowest clk_logic level seen in reset, which is the full supply at every corner.

We checked that the bench catches a divider that never leaves reset. With the stages' reset inputs tied to vss in a patched copy of the netlist, both reset runs reported no first rise, errors came to 1472, and no first_toggle_ns was printed, so the row fails. The whole bench takes about 70 s at tt.

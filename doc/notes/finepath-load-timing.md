# Select loading edge lands too late

The first tap_mux took its loading clock from fine_fb, the interpolator output, delayed by a replica cell loaded like a line cell. At tt and 640 MHz the select change then landed about 1 ns after the earlier candidate tap's fall, far outside the window of T/8 to 7T/16 (195 to 684 ps). The path adds up as follows: mux 70 ps, mixing node 240 ps, restoring inverter 70 ps, replica 280 ps, clock sharpening and buffer 200 ps, flop and decoder 200 to 300 ps. The interpolator alone uses most of the window, because its mixing edge must be as slow as the tap spacing.

We now clock the replica from out_a. Mux A always carries the earlier candidate tap, so the fixed part loses the interpolator and its h-dependent T/16. The replica has the head and foot of a line cell (7/0.25 and 3.5/0.25 um, k = 7) but only a 4.5 fF MIM load instead of the band bank, so its delay is short (tens of ps) and still follows the line current. fine_fb is no longer used inside tap_mux, and out_b carries an identical dummy replica so both interpolator inputs see the same load.

This is not enough yet. The finepath testbench walks the code up and down across the wrap at 640 MHz and checks that each gate change lies inside the time both candidate taps are low (T/8 to T/2 after the earlier candidate's fall, without the T/16 guard). For an h = 0 down-step that ends 3T/8 (586 ps) after tap k's fall. The late margin is -24 ps at tt with no runt pulse, -227 ps at ss with 4 runt pulses, and +141 ps at ff (schematic). The decoder after the flops is the slow part (180 to 300 ps from the clock at tt). Registering one-hot enables directly, with the decode ahead of the flops and a load-gated clock to keep the power down, should save about 100 ps. The replica also has no band load, so its delay will not double in half-rate mode, and the 320 MHz window was not checked dynamically.

# Noise bench: the tap_mux select flops lost their preset

The kick transient holds the code static, so the first version preset the select flops with `.ic` on their
outputs. Two things went wrong with the flop versions that tap_mux went through while this bench was
written.

- With the binary select flops (Xff_a0 and so on), ngspice stopped on `.ic syntax error` because the first
  node of the line did not exist in the netlist of the day (build/noise/try0).
- With one-hot enable flops, `.ic` set q and qb at t = 0 but not the master latch. The clock gate had gclkb
  low, so the slave was open and copied the master's unset state within 1 ns. Three gates of mux A were on
  at once (pa0, pa3 and pa7 fell to 0 V beside pa4), the taps fought through out_a, and out_a stayed between
  0.64 V and 0.76 V, so no edge reached the interpolator (build/noise/try4, checked again by hand in
  build/noise/klutest).

The bench now starts the mux the way the core does. reset_n is held low for 0.5 ns, which loads code 0
(taps 0 and 8, one gate per mux), then load stays high and the first falls of out_a load the static
selects. In build/noise/try5 only pa4 was low from 1 ns on, and out_a and out_b followed tap 4. A tap_mux
without a reset_n port still gets the `.ic` preset.

For the held .noise points the operating point search has no clock at all, so a bistable flop would settle
anywhere. The point circuits use a copy of tap_mux with the flop outputs brought out as ports and held at
the code's levels. The bench reads the flops and their inputs from the netlist, so it follows changes to
the mux's ports and flops, and it stops when the muxes do not carry the code's taps (out_b must trail out_a
by the taps' spacing within T/32, and out_a must trail its tap by less than T/4).

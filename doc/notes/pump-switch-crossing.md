# Pump switches both off at the crossing

With the PFD driving the steering switches directly, up and upb crossed near 1.0 V. A regular PMOS switch with its source near vctrl + 0.15 V is off there, and so is an NMOS switch with its source near vctrl - 0.1 V. During every edge both switches of a pair were off for tens of ps, the cascode drain moved, and its charge was later drawn from vctrl. The net charge at zero phase error was 35 to 41 ps of dn at tt.

The pump now drives its switches through its own skewed inverters, so the PMOS gates fall fast and rise slowly and the NMOS gates rise fast and fall slowly (make-before-break). The switches are small lvt devices because larger ones increased the spread over the window. The residual net charge still depends on vctrl, from about +4 ps at 0.5 V to -15 ps at 1.3 V at tt (pump testbench, schematic).

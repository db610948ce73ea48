# Pump cascode bias from Ib

The first pump biased its cascodes from Ib with a resistor in the diode branch (self-biased cascode). The resistor drop scales with Ib while the saturation voltage scales with its square root, so at 20 uA the bottom devices sat in triode and the copies followed the cascodes' drain voltages. Up and dn came out 3 to 21 % high (DC, tt, schematic).

The cascode gates now come from weak diodes fed by a fixed poly-resistor bias current (casc_p near vdd - 0.77 V, casc_n near 0.9 V), and ipump is a cascoded PMOS diode. The bottom devices keep about 0.17 V at 40 uA and more at small Ib. Longer cascodes (L = 1 um) bring the DC mismatch to 0.5 to 2 % at 20 uA.

# PFD up/dn overlap too long

The first reset path gave an up/dn overlap of about 490 ps at tt. Its delay inverters had long channels, the reset NAND had weak minimum devices and was fed from up and dn, which carry the pump load, and the OAI pull-up stack was narrow.

We now take the NAND inputs from the flops' internal q nodes, use two standard inverters as the assertion delay and widen the NAND and OAI devices. The overlap is now about 210 ps at tt, 280 ps at ss and 165 ps at ff, which is under T/4 at ss and still long enough for the pump switches to settle.

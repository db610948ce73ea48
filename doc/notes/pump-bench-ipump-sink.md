# Ideal ipump source broke the operating point

An ideal 40 uA current source on ipump let the operating point converge with ipump near -1 MV and the reference cascode cut off, so the testbench printed 6.9 uA of up current. We replaced it with an NMOS mirror sink, like the one in line_bias, which cannot pull ipump below ground, and we print the current it actually sinks.

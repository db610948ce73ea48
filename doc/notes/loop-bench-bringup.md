# Behavioural bring-up of the loop bench

The loop bench was first closed on behavioural stand-ins (benches/bringup/), with the same ports as the
transistor blocks. Two faults showed up there before any transistor block was in.

The top netlist lost the cell name on three continued instance lines (line, sampler, mux), so ngspice
reported an unknown subcircuit. The names were restored.

The behavioural starved stage was a bare current source into a capacitor. It has no DC solution, so the
operating point failed and no edge left tap 0. A smooth clamp at the rails and a 100 Mohm leak fixed it.
These stand-ins serve bring-up only and no sign-off bench uses them.

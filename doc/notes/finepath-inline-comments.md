# Size comments on device lines must start with $

The first tap_mux netlist carried its size reasons after a `*` on the device line. ngspice ran it, but signoff's netlist reader only strips ` $ ` and `;` comments, so it took the last word of the comment as the subcircuit name and stopped with "the schematic of tap_mux has no .subckt device". Every inline comment in the finepath cells now starts with ` $ `, which both tools read as a comment.

# Sampler netlist comments

The first phase_sampler netlist put each device's size reason after a mid-line "*". ngspice and signoff do not strip that, so the words of the comment were read as nodes and signoff reported a missing subcircuit named after the last word (MHz). Every device comment in the sampler now starts with " $ ".

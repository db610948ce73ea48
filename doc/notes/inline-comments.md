# Size comments on device lines start with $

The first netlists of the line, PFD, sampler and tap mux put each device's size reason after a mid-line
`*`. That is not a comment to ngspice or to signoff's netlist reader. ngspice stopped on a capacitor line
with "unknown parameter (*)", and on an X line the words of the comment became nodes and the last one the
subcircuit name, so signoff reported a missing subcircuit named after the comment's last word (MHz, x).

Every inline comment in the circuits now starts with ` $ `, which both tools strip.

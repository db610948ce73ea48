# Inline device comments must start with $

A device line ending in `* reason` is not a comment to ngspice or to signoff. ngspice stops on a capacitor line with "unknown parameter (*)", and signoff reads the last word of an X line as its subcircuit name (a reason ending in "x" gave "has no .subckt x"). Size reasons in the cell files now follow ` $ `, which both tools strip.

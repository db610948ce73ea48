# Inline comments in netlists

A mid-line "*" is not a comment in ngspice. On an X line the words after it became nodes and the last one became the subcircuit name, so signoff reported a missing subcircuit. Device comments now start with " $ ".

* resistor divider with a capacitor, run as a transient so that ngspice prints its operating point
vsupply top 0 1.8
rtop top mid 3k
rbottom mid 0 1k
cmid mid 0 1p
.tran 1n 10n
.control
run
.endc
.end

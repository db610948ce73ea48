* a body whose analysis can't run
vsupply top 0 1.8
rtop top mid 1k
.control
tran 1n 10n
run_missing_command
.endc
.end

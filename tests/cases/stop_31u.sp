* a netlist as signoff writes it for the reg bench: one transient, its stop time 31 us
R1 a 0 1k
.control
set num_threads=1
tran 0.5n 31u 0 1n
.endc
.end

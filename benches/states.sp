* OTTIS device ratings in each control state
* The static stress of a state is reached once VGH and the rail's idle nodes
* settle, well inside each state's 2 us.
.include $ROOT/benches/control_states.inc

.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py
source terminals.cir

save $terminals
tran 1n 8u
write states.raw
.endc
.end

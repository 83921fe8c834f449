* save list case: the deck writes and sources its own list
.include cells.spice
vvdd vdd 0 dc 1.2
vvddh vddh 0 dc 3.3
vtx tx 0 sin(0 1 1g)
vtxen txen 0 dc 1.2
rant ant 0 50
rrx rx 0 50
rrxen rxen 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.control
set num_threads=1
shell python3 $ROOT/benches/save_terminals.py ant
source terminals.cir
save $terminals
tran 10p 1n
write saves.raw
reset
save $terminals
tran 10p 1n
write again.raw
.endc
.end

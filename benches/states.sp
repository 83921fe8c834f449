* OTTIS device ratings in each control state
.include $ROOT/ip/ottis.spice

* state length; states are isolate (both low), TX, RX, isolate (both high)
* Both supplies ramp together in 100 ns; the static stress of a state is
* reached once VGH and the rail's idle nodes settle, well inside 2 us.
.param tstate=2u tedge=100p tramp=100n

* supplies ramp up together
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddh vddh 0 pwl(0 0 {tramp} {vddh})

* controls through 50 ohm
vtxen txen_source 0 pwl(0 0 {tstate} 0 {tstate+tedge} {vdd} {2*tstate} {vdd} {2*tstate+tedge} 0
+ {3*tstate} 0 {3*tstate+tedge} {vdd})
vrxen rxen_source 0 pwl(0 0 {2*tstate} 0 {2*tstate+tedge} {vdd})
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* RF ports terminated in 50 ohm, no signal
xdut ant tx rx txen rxen vdd vddh 0 ottis
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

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

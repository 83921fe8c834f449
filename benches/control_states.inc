* OTTIS control states, shared text of the idle and states benches
* Both supplies ramp together, then isolate (both low), TX, RX and isolate
* (both high) for tstate each; measure/bench.py holds the same sequence.
.include $ROOT/ip/ottis.spice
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

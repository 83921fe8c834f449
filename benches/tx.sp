* OTTIS transmit path: loss and isolation
.include $ROOT/ip/ottis.spice

* supplies
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* TX mode through 50 ohm
vtxen txen_source 0 dc {vdd}
vrxen rxen_source 0 dc 0
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* common ground: the macro's VSS reaches the bench ground through lground
* (0 in sign-off; make ground sets 0.1 and 0.3 nH)
.param lground=0
lground vss 0 {lground}

* ports: ANT 1, TX 2, RX 3
xdut ant tx rx txen rxen vdd vddh vss ottis
vant ant 0 dc 0 ac 1 portnum 1 z0=50
vtx tx 0 dc 0 ac 1 portnum 2 z0=50
vrx rx 0 dc 0 ac 1 portnum 3 z0=50

.control
set num_threads=1

* check the gates at the operating point
op
write op.raw

sp lin 60 0.1e9 6e9
write sp.raw
.endc
.end

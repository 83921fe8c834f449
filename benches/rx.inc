* OTTIS receive path, shared text of the RX benches
.include $ROOT/ip/ottis.spice

* supplies
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* RX mode through 50 ohm
vtxen txen_source 0 dc 0
vrxen rxen_source 0 dc {vdd}
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* S-parameter copy: ANT port 1, RX port 2, TX port 3
xdut ant tx rx txen rxen vdd vddh 0 ottis
vant ant 0 dc 0 ac 1 portnum 1 z0=50
vrx rx 0 dc 0 ac 1 portnum 2 z0=50
vtx tx 0 dc 0 ac 1 portnum 3 z0=50

* Noise copy: ANT source resistor at 290 K, RX load silent, TX load at the corner.
* This ngspice reads instance temp 27 C high, so temp=-10.15 gives 290 K.
xnoise noise_ant noise_tx noise_rx txen rxen vdd vddh 0 ottis
vsource noise_source 0 dc 0 ac 1
rsrc noise_source noise_ant 50 temp=-10.15
rload noise_rx 0 50 noisy=0
rtx noise_tx 0 50

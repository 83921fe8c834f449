* OTTIS core alone: TX insertion loss in TX mode
* The gate lines come from DC sources at the rails of TX mode: GTX at VDD,
* GRX and GSTX at 0 and GSRX at an estimate of VGH (VDDH less 1 V, 2.3 V at tt).

* supplies and gate lines
vvdd vdd 0 dc {vdd}
vgtx gtx 0 dc {vdd}
vgrx grx 0 dc 0
vgstx gstx 0 dc 0
vgsrx gsrx 0 dc {vddh-1.0}

* ports: ANT 1, TX 2, RX 3
xdut ant tx rx gtx grx gstx gsrx vdd 0 ottis_core
vant ant 0 dc 0 ac 1 portnum 1 z0=50
vtx tx 0 dc 0 ac 1 portnum 2 z0=50
vrx rx 0 dc 0 ac 1 portnum 3 z0=50

.control
set num_threads=1
sp lin 21 1.4e9 3.4e9
write sp.raw
.endc
.end

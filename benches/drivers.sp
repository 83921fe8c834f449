* OTTIS drivers alone: the RX shunt gate after a switch to TX
* ottis_drv with its control decode, level shifters and VGH rail, starting settled
* in RX mode from the operating point; TXEN rises and RXEN falls at 20 ns.

* The core's schematic is the drivers' load, since the layout configuration of
* ottis_drv lists the drivers alone; its RF ports are terminated in 50 ohm.
.include $ROOT/ip/ottis_core.spice
.param tedge=20n

* supplies, on from the start
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* controls through 50 ohm with 100 ps edges
vtxen txen_source 0 pwl(0 0 {tedge} 0 {tedge+100p} {vdd})
vrxen rxen_source 0 pwl(0 {vdd} {tedge} {vdd} {tedge+100p} 0)
rtxen txen_source txen 50
rrxen rxen_source rxen 50

xdut txen rxen gtx grx gstx gsrx vdd vddh 0 ottis_drv
xcore ant tx rx gtx grx gstx gsrx vdd 0 ottis_core
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* guide the operating point to RX mode
* Without it, the sequenced drivers found no operating point at tt and ss_cold.
.nodeset v(gtx)=0 v(grx)={vdd} v(gstx)={vddh-0.9} v(gsrx)=0

.control
set num_threads=1
save v(txen) v(rxen) v(gtx) v(grx) v(gstx) v(gsrx) v(vdd) v(vddh) v(xdut.vgh)
tran 10p 100n
write drivers.raw
.endc
.end

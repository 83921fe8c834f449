* OTTIS drivers alone: the RX shunt gate after a switch to TX
* ottis_drv with its control decode, level shifters and VGH rail, starting settled
* in RX mode from the operating point; TXEN rises and RXEN falls at 20 ns.

* loads standing in for the core's gate lines: TX gate 0.35 pF, RX gates 0.85 pF,
* TX shunt gates 0.7 pF, RX shunt gate 0.27 pF (100 of the 260 um of TX shunt)
.param cgtx=0.35p cgrx=0.85p cgstx=0.7p cgsrx=0.27p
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
cgtx gtx 0 {cgtx}
cgrx grx 0 {cgrx}
cgstx gstx 0 {cgstx}
cgsrx gsrx 0 {cgsrx}

.control
set num_threads=1
save v(txen) v(rxen) v(gtx) v(grx) v(gstx) v(gsrx) v(vdd) v(vddh) v(xdut.vgh)
tran 10p 100n
write drivers.raw
.endc
.end

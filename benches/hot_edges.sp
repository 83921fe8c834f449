* OTTIS hot edges, 12 dBm on TX through both mode changes
.include $ROOT/ip/ottis.spice

* Two runs share this netlist, set by alterparam:
*   hot      starts settled in TX from the operating point, 12 dBm on TX from the start,
*            goes to RX with the power amplifier still on, holds, and goes back to TX
*   settled  starts settled in RX from the operating point with the same 12 dBm on TX,
*            for the leakage and VGH of settled RX mode
* The hot run's stretch before its first edge is the settled TX reference.

* timing
* The carrier fades in over 2 ns from the operating point. The bodies, wells and
* mid nodes then settle to the carrier's rectified levels for tsettle; the post
* script stops if the RX port's power still drifts before the first edge.
.param tsettle=150n tedge=100p thold=80n tafter=60n
.param t1={tsettle} t2={tsettle+thold} tfade=2n

* control levels before, between and after the edges (share of vdd)
.param txen0=1 txen1=0 txen2=1
.param rxen0=0 rxen1=1 rxen2=0

* carrier
.param ptx=12 frequency=2.4g
.param atx={sqrt(8*50*1e-3*pwr(10, ptx/10))}

* supplies, on from the start
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* controls through 50 ohm with 100 ps edges
vtxen txen_source 0 pwl(0 {vdd*txen0} {t1} {vdd*txen0} {t1+tedge} {vdd*txen1}
+ {t2} {vdd*txen1} {t2+tedge} {vdd*txen2})
vrxen rxen_source 0 pwl(0 {vdd*rxen0} {t1} {vdd*rxen0} {t1+tedge} {vdd*rxen1}
+ {t2} {vdd*rxen1} {t2+tedge} {vdd*rxen2})
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* power amplifier on TX, antenna and LNA as 50 ohm
vtxenvelope tx_envelope 0 pwl(0 0 {tfade} 1)
bpa pa 0 v={atx}*v(tx_envelope)*sin(2*pi*frequency*time)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.csparam tstop_hot={t2+tafter}
.csparam tstart_hot={t1-30n}
.csparam tstop_settled={t1}
.csparam tstart_settled={t1-30n}

* Every transistor's terminals are saved from 30 ns before the first edge, for the
* ratings through both edges; a 10 ps step puts 42 points in each period.
.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant tx rx txen rxen vdd
source terminals.cir

* TX, edge to RX, hold, edge back to TX
save $terminals
tran 10p $&tstop_hot $&tstart_hot
write hot.raw

* settled RX with the same carrier
destroy all
alterparam txen0=0
alterparam rxen0=1
alterparam txen1=0
alterparam rxen1=1
alterparam txen2=0
alterparam rxen2=1
reset
save v(rx) v(vdd) v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx) v(xdut.xdrv.vgh)
tran 10p $&tstop_settled $&tstart_settled
write settled.raw
.endc
.end

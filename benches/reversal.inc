* OTTIS reversals, shared text of the reversal benches
.include $ROOT/ip/ottis.spice

* The deck sets the starting mode (txen0, rxen0), the three reversal points
* (d1, d2, d3), the runt's width d4 and the control it falls on (runt_txen,
* runt_rxen) before this file. The run starts settled in that mode from the
* operating point with 12 dBm on TX and carries four control events, each
* followed by a return to the starting mode:
*   events 1 to 3  the request to the other mode, reversed after d1, d2, d3
*   event 4        a runt of width d4 on one control
* Each event starts after its window of the one before, d plus tafter.

* timing
* Bodies, wells and mid nodes settle to the carrier's rectified levels within
* the first tens of ns; the post script stops if the RX port still drifts
* before the first event. A mode change ends within about 25 ns, so tafter
* holds the return to the starting mode and the post script's mode check.
.param tsettle=40n tafter=35n tedge=100p tfade=2n
.param t1={tsettle} t2={t1+d1+tafter} t3={t2+d2+tafter} t4={t3+d3+tafter} tstop={t4+d4+tafter}

* control level during each event
.param tx1={txen0+(1-2*txen0)} tx2={tx1} tx3={tx1} tx4={txen0+runt_txen*(1-2*txen0)}
.param rx1={rxen0+(1-2*rxen0)} rx2={rx1} rx3={rx1} rx4={rxen0+runt_rxen*(1-2*rxen0)}

* carrier
.param ptx=12 frequency=2.4g
.param atx={sqrt(8*50*1e-3*pwr(10, ptx/10))}

* supplies, on from the start
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* controls through 50 ohm with 100 ps edges
vtxen txen_source 0 pwl(0 {vdd*txen0}
+ {t1} {vdd*txen0} {t1+tedge} {vdd*tx1} {t1+d1} {vdd*tx1} {t1+d1+tedge} {vdd*txen0}
+ {t2} {vdd*txen0} {t2+tedge} {vdd*tx2} {t2+d2} {vdd*tx2} {t2+d2+tedge} {vdd*txen0}
+ {t3} {vdd*txen0} {t3+tedge} {vdd*tx3} {t3+d3} {vdd*tx3} {t3+d3+tedge} {vdd*txen0}
+ {t4} {vdd*txen0} {t4+tedge} {vdd*tx4} {t4+d4} {vdd*tx4} {t4+d4+tedge} {vdd*txen0})
vrxen rxen_source 0 pwl(0 {vdd*rxen0}
+ {t1} {vdd*rxen0} {t1+tedge} {vdd*rx1} {t1+d1} {vdd*rx1} {t1+d1+tedge} {vdd*rxen0}
+ {t2} {vdd*rxen0} {t2+tedge} {vdd*rx2} {t2+d2} {vdd*rx2} {t2+d2+tedge} {vdd*rxen0}
+ {t3} {vdd*rxen0} {t3+tedge} {vdd*rx3} {t3+d3} {vdd*rx3} {t3+d3+tedge} {vdd*rxen0}
+ {t4} {vdd*rxen0} {t4+tedge} {vdd*rx4} {t4+d4} {vdd*rx4} {t4+d4+tedge} {vdd*rxen0})
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* power amplifier on TX, antenna and LNA as 50 ohm
vtxenvelope tx_envelope 0 pwl(0 0 {tfade} 1)
bpa pa 0 v={atx}*v(tx_envelope)*sin(2*pi*frequency*time)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.csparam tstop={tstop}
.csparam tstart={t1-30n}
.csparam tstop_settled={t1}

* OTTIS mode changes with RF envelopes
.include $ROOT/ip/ottis.spice

* Two runs share this netlist, set by alterparam:
*   to_tx  starts settled in RX with a small ANT tone, then goes to TX with a small TX carrier
*   to_rx  starts settled in TX with a small TX carrier, then goes to RX with a small ANT tone
* 12 dBm through both edges is the hot_edges bench's part.
* Each starting level is the settled reference for the other run's final level; the TX to RX
* isolation before the to_rx edge is the settled reference for the one 50 ns after the to_tx edge.

* timing
* Every run starts from the operating point with both supplies on, so VGH, the deep
* n-wells and the bodies are settled at the first edge. Power-up itself, where VGH takes
* about 1 us, is the function and idle benches' part. The carriers start 30 ns before
* the first edge. The window after the edge holds a 50 ns switch, the 50 ns isolation
* point and the final level's last 10 ns, with 10 ns to spare; benches/switching.py's
* WINDOW is the same.
.param tsettle=35n tedge=100p window=70n
.param t1={tsettle} t2=1
.param tcarrier={t1-30n} tswap={t1-3n} tfade=2n

* control levels before, between and after the edges (share of vdd)
.param txen0=0 txen1=1 txen2=1
.param rxen0=1 rxen1=0 rxen2=0

* carrier envelopes (0 or 1) and levels
.param txon0=0 txon1=1 txon2=1 anton0=1 anton1=0
.param ptx=-20 pant=-20 frequency=2.4g
.param atx={sqrt(8*50*1e-3*pwr(10, ptx/10))} aant={sqrt(8*50*1e-3*pwr(10, pant/10))}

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

* carriers: PWL envelopes times a sine, each through 50 ohm
vtxenvelope tx_envelope 0 pwl(0 0 {tcarrier} 0 {tcarrier+tfade} {txon0} {tswap} {txon0} {tswap+tfade} {txon1}
+ {t2} {txon1} {t2+tfade} {txon2})
vantenvelope ant_envelope 0 pwl(0 0 {tcarrier} 0 {tcarrier+tfade} {anton0} {tswap} {anton0} {tswap+tfade} {anton1})
bpa pa 0 v={atx}*v(tx_envelope)*sin(2*pi*frequency*time)
bantenna antenna 0 v={aant}*v(ant_envelope)*sin(2*pi*frequency*time)
rpa pa tx 50
rantenna antenna ant 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.csparam tstop_timing={t1+window+5n}

* The timing runs leave the step to the error control (50 ps at most); a 10 ps cap
* moved the settling times by under 1 ps and the levels by 0.02 dB. The core's
* gates are saved for the step ordering.
.control
set num_threads=1

* RX to TX with small carriers
save v(ant) v(rx) v(tx) v(pa) v(antenna) v(txen) v(rxen) v(vdd)
+ v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx) v(xdut.xdrv.vgh)
+ v(xdut.xcore.gate_tx) v(xdut.xcore.gate_rx1) v(xdut.xcore.gate_rx2)
+ v(xdut.xcore.gate_stx1) v(xdut.xcore.gate_stx2) v(xdut.xcore.gate_srx)
tran 50p $&tstop_timing
write to_tx.raw

* TX to RX with small carriers
alterparam txen0=1
alterparam txen1=0
alterparam rxen0=0
alterparam rxen1=1
alterparam txon0=1
alterparam txon1=0
alterparam txon2=0
alterparam anton0=0
alterparam anton1=1
reset
save v(ant) v(rx) v(tx) v(pa) v(antenna) v(txen) v(rxen) v(vdd)
+ v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx) v(xdut.xdrv.vgh)
+ v(xdut.xcore.gate_tx) v(xdut.xcore.gate_rx1) v(xdut.xcore.gate_rx2)
+ v(xdut.xcore.gate_stx1) v(xdut.xcore.gate_stx2) v(xdut.xcore.gate_srx)
tran 50p $&tstop_timing
write to_rx.raw

.endc
.end

* OTTIS bias settling after mode changes
.include $ROOT/ip/ottis.spice

* timing
* Each state is held 1 us, about 20 time constants of the slowest bias node at
* ss_cold, so that the last 20 ns of a state give its final value.
.param tramp=100n state=1u tedge=100p
.param t1={tramp+state} t2={tramp+2*state} tstop={tramp+3*state}

* supplies from power-up
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddh vddh 0 pwl(0 0 {tramp} {vddh})

* controls: RX, then TX, then RX again, no carrier
vtxen txen_source 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
vrxen rxen_source 0 pwl(0 0 {tramp} {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd})
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* 50 ohm on every RF port
rant ant 0 50
rtx tx 0 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.csparam tstop={tstop}

.control
set num_threads=1

* bias nodes of the core, with the controls and rails
save v(txen) v(rxen) v(vdd) v(xdut.xdrv.vgh)
+ v(xdut.xcore.mid_rx) v(xdut.xcore.mid_stx)
+ v(xdut.xcore.body_tx) v(xdut.xcore.body_rx1) v(xdut.xcore.body_rx2)
+ v(xdut.xcore.body_stx1) v(xdut.xcore.body_stx2) v(xdut.xcore.body_srx)
+ v(xdut.xcore.well_tx) v(xdut.xcore.well_rx1) v(xdut.xcore.well_rx2)
+ v(xdut.xcore.well_stx1) v(xdut.xcore.well_stx2) v(xdut.xcore.well_srx)
tran 0.2n $&tstop 0 1n
write settling.raw
.endc
.end

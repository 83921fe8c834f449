* OTTIS reversals of the TX to RX request, late points, 12 dBm on TX

* Two runs share this netlist, set by alterparam:
*   events   starts settled in TX; TX to RX reversed back to TX after 5, 14 and 22 ns,
*            then a 2 ns runt high on RXEN
*   settled  settled RX with the same carrier, the RX port's reference
* The points cover each wait of the TX to RX sequence (at tt and ss_cold: M_TX
* opens 7 to 8 ns after the request, once the TX shunt line is up; the RX arm
* makes at 13 to 18 ns, once M_TX is off) before, during and just after it.
.param txen0=1 rxen0=0
.param d1=5n d2=14n d3=22n d4=2n runt_txen=0 runt_rxen=1
.include $ROOT/benches/reversal.inc

* Every transistor's terminals are saved from 30 ns before the first event, for
* the ratings; a 10 ps step puts 42 points in each period.
.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant tx rx txen rxen vdd
source terminals.cir

* reversals and the runt
save $terminals
tran 10p $&tstop $&tstart
write events.raw

* settled RX
destroy all
alterparam txen0=0
alterparam rxen0=1
reset
save v(rx) v(vdd) v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx) v(xdut.xdrv.vgh)
tran 10p $&tstop_settled $&tstart
write settled.raw
.endc
.end

* OTTIS reversals of the TX to RX request, 12 dBm on TX

* Three runs share this netlist, set by alterparam:
*   early    starts settled in TX; TX to RX reversed back to TX after 2, 9 and 20 ns,
*            then a 0.3 ns runt low on TXEN
*   late     the same after 5, 14 and 28 ns, then a 2 ns runt high on RXEN
*   settled  settled RX with the same carrier, the RX port's reference
* benches/reversal.inc holds the reversal points and runt widths.
.param txen0=1 rxen0=0
.include $ROOT/benches/reversal.inc

* Every transistor's terminals are saved from 30 ns before the first event, for
* the ratings; a 10 ps step puts 42 points in each period.
.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant tx rx txen rxen vdd
source terminals.cir

* early reversals and the short runt
save $terminals
tran 10p $&tstop $&tstart
write early.raw

* late reversals and the long runt
destroy all
alterparam late=1
reset
save $terminals
tran 10p $&tstop $&tstart
write late.raw

* settled RX
destroy all
alterparam late=0
alterparam txen0=0
alterparam rxen0=1
reset
save v(rx) v(vdd) v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx) v(xdut.xdrv.vgh)
tran 10p $&tstop_settled $&tstart
write settled.raw
.endc
.end

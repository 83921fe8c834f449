* OTTIS reversals of the RX to TX request, 12 dBm on TX

* Two runs share this netlist, set by alterparam:
*   early    starts settled in RX; RX to TX reversed back to RX after 2, 9 and 20 ns,
*            then a 0.3 ns runt high on TXEN
*   late     the same after 5, 14 and 28 ns, then a 2 ns runt low on RXEN
* Each run's stretch before its first event is the settled RX reference.
* benches/reversal.inc holds the reversal points and runt widths.
.param txen0=0 rxen0=1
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
.endc
.end

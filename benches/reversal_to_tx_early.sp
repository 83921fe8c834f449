* OTTIS reversals of the RX to TX request, early points, 12 dBm on TX

* One run: starts settled in RX; RX to TX reversed back to RX after 2, 9 and 14 ns,
* then a 0.3 ns runt high on TXEN. The stretch before the first event is
* the settled RX reference.
* The points cover each wait of the RX to TX sequence (at tt and ss_cold: the
* RX gates are off 4 to 6 ns after the request and M_SRX on at 8 to 9 ns; M_TX
* makes at 10 to 12 ns and is on at 14 to 18 ns) before, during and just after it.
.param txen0=0 rxen0=1
.param d1=2n d2=9n d3=14n d4=0.3n runt_txen=1 runt_rxen=0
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
.endc
.end

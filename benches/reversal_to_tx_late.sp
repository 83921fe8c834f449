* OTTIS reversals of the RX to TX request, late points, 12 dBm on TX

* One run: starts settled in RX; RX to TX reversed back to RX after 5, 11 and 19 ns,
* then a 2 ns runt low on RXEN. The stretch before the first event is
* the settled RX reference.
* The points cover each wait of the RX to TX sequence (at tt and ss_cold: the
* RX gates are off 4 to 6 ns after the request and M_SRX on at 8 to 9 ns; M_TX
* makes at 10 to 12 ns and is on at 14 to 18 ns) before, during and just after it.
.param txen0=0 rxen0=1
.param d1=5n d2=11n d3=19n d4=2n runt_txen=0 runt_rxen=1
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

* OTTIS VDD lost in TX mode, 12 dBm on TX
.include $ROOT/ip/ottis.spice

* Two runs share this netlist, set by alterparam:
*   fast  starts settled in TX mode with 12 dBm on TX; VDD falls to 0 in 10 ns
*   slow  the same with VDD falling in 100 ns
* The controls stay at their TX levels, as in the function bench's VDD-lost
* state. The run goes on for thold after VDD is gone, so that the TX shunts'
* late turn-on is seen.

* timing
.param tsettle=60n tfall=10n thold=200n tfade=2n
.param tstop={tsettle+tfall+thold}

* carrier
.param ptx=12 frequency=2.4g
.param atx={sqrt(8*50*1e-3*pwr(10, ptx/10))}

* supplies: VDD removed after tsettle
vvdd vdd 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle+tfall} 0)
vvddh vddh 0 dc {vddh}

* TX mode through 50 ohm
vtxen txen_source 0 dc {vdd}
vrxen rxen_source 0 dc 0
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
.csparam tstart={tsettle-30n}

* Every transistor's terminals are saved from 30 ns before VDD falls, for the
* ratings; a 10 ps step puts 42 points in each period.
.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant tx rx txen rxen vdd
source terminals.cir

* VDD falls in 10 ns
save $terminals
tran 10p $&tstop $&tstart
write fast.raw

* VDD falls in 100 ns
destroy all
alterparam tfall=100n
reset
save $terminals
tran 10p $&tstop $&tstart
write slow.raw
.endc
.end

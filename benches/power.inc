* OTTIS power handling, shared text of the power benches
* The including deck sets pin_large (dBm) and hold (s).
.include $ROOT/ip/ottis.spice

* source power and timing
.param pin=-10 frequency=2.4g
.param amplitude={sqrt(8*50*1e-3*pwr(10, pin/10))}
.param period={1/frequency} window={10*period}

* supplies
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* TX mode through 50 ohm
vtxen txen_source 0 dc {vdd}
vrxen rxen_source 0 dc 0
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* power amplifier: 50 ohm source, ANT and RX loaded by 50 ohm
vpa pa 0 dc 0 sin(0 {amplitude} {frequency} 0)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

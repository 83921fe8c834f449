* OTTIS with the power amplifier on in the wrong mode
.include $ROOT/ip/ottis.spice

* timing
* RX mode from the operating point while 12 dBm fades in on TX, five deep n-well
* time constants (ss_cold) to settle, ten measured periods, then isolate and the same again.
.param hold=250n tedge=100p tfade=3n frequency=2.4g
.param window={10/frequency}
.param tisolate={hold+window+2n}
.param tstop={tisolate+hold+1.05*window}

* source power
.param pin=12
.param amplitude={sqrt(8*50*1e-3*pwr(10, pin/10))}

* supplies
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* RX mode, then isolate with both controls low, through 50 ohm with 100 ps edges
vtxen txen_source 0 dc 0
vrxen rxen_source 0 pwl(0 {vdd} {tisolate} {vdd} {tisolate+tedge} 0)
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* power amplifier faded in over 3 ns, 50 ohm at every port
vpaenvelope pa_envelope 0 pwl(0 0 {tfade} 1)
bpa pa 0 v={amplitude}*v(pa_envelope)*sin(2*pi*frequency*time)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

* Save from 20 ns before the RX window: the ratings cover settled RX mode, the edge and isolate.
.csparam tstart={hold-20n}
.csparam tstop={tstop}
.csparam tisolate={tisolate}

.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant pa rx rxen vdd
source terminals.cir

save $terminals
tran 10p $&tstop $&tstart
write wrong_mode.raw
.endc
.end

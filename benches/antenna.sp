* OTTIS transmit into a 3:1 antenna
.include $ROOT/ip/ottis.spice

* antenna: reflection 0.5 at a phase (degrees), as ideal series R, L and C
* The phase has no default here: signoff sets it from the rows' at lists and
* make antenna from its sweep. X0 of 100 ohm in the capacitor keeps L positive
* at every phase; the load is exact at 2.4 GHz only, and a DC block, since ANT
* sits at 0 V. .param has no pi, so it is written out.
.param reflection=0.5 frequency=2.4g
.param omega={2*3.141592653589793*frequency} angle={phase*3.141592653589793/180} x0=100
.param denominator={1-2*reflection*cos(angle)+reflection*reflection}
.param rload={50*(1-reflection*reflection)/denominator}
.param xload={100*reflection*sin(angle)/denominator}
.param lload={(xload+x0)/omega} cload={1/(omega*x0)}

* source power and timing
* The large run holds five deep n-well time constants (ss_cold) before ten measured periods.
.param pin=-10 pin_large=12 hold=250n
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

* power amplifier into TX, the antenna at ANT, 50 ohm at RX
vpa pa 0 dc 0 sin(0 {amplitude} {frequency} 0)
rpa pa tx 50
rantenna ant antenna_l {rload}
lantenna antenna_l antenna_c {lload}
cantenna antenna_c 0 {cload}
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.csparam pin_large={pin_large}
.csparam small_stop={30n+1.05*window}
.csparam small_start=30n
.csparam large_start={hold-20n}
.csparam large_stop={hold+1.05*window}

.control
set num_threads=1

* small-signal run from the operating point, once the gate and load ringing has passed
save v(ant) v(tx) v(pa) v(rx) i(lantenna) v(vdd) v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx)
+ v(xdut.xdrv.vgh)
tran 6p $&small_stop $&small_start 6p
write small.raw

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant pa rx
source terminals.cir

* large-signal run, with every transistor terminal for the ratings
alterparam pin=$&pin_large
reset
save $terminals i(lantenna)
tran 6p $&large_stop $&large_start 6p
write large.raw
.endc
.end

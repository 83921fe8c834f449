* OTTIS function from power-up: both supply orders, every mode, VDD lost in TX
.include $ROOT/ip/ottis.spice

* timing
* Each state lasts five time constants of the slowest node at ss_cold, then carries a
* TX tone and an ANT tone in turn over its last 20 ns.
.param tramp=100n tsecond=200n tup=300n state=400n tedge=100p
.param t1={tup+state} t2={tup+2*state} t3={tup+3*state} t4={tup+4*state} t5={tup+5*state}
.param tstop={tup+6*state}

* supply order: vddfirst=1 raises VDD, then VDDH; 0 the reverse
.param vddfirst=1
.param tvdd={(1-vddfirst)*tsecond} tvddh={vddfirst*tsecond}

* supplies present: 0 leaves that supply off for the whole run
.param vddon=1 vddhon=1

* tones
.param ptone=-20 frequency=2.4g
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}

* supplies, VDD removed in the last state
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd*vddon} {t5} {vdd*vddon} {t5+tramp} 0)
vvddh vddh 0 pwl(0 0 {tvddh} 0 {tvddh+tramp} {vddh*vddhon})

* controls: isolate (low), TX, RX, isolate (high), TX, TX without VDD
vtxen txen_source 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
vrxen rxen_source 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
rtxen txen_source txen 50
rrxen rxen_source rxen 50

* tone envelopes: TX from 20 to 11 ns before each state ends, ANT from 10 to 1 ns
vtxenvelope tx_envelope 0 pulse(0 1 {tup+state-20n} 1n 1n 8n {state})
vantenvelope ant_envelope 0 pulse(0 1 {tup+state-10n} 1n 1n 8n {state})
bpa pa 0 v={atone}*v(tx_envelope)*sin(2*pi*frequency*time)
bantenna antenna 0 v={atone}*v(ant_envelope)*sin(2*pi*frequency*time)
rpa pa tx 50
rantenna antenna ant 50
rrx rx 0 50
xdut ant tx rx txen rxen vdd vddh 0 ottis

.csparam tstop={tstop}
.csparam t1={t1}

.control
set num_threads=1

* A 1 ns step let the transient stop with "timestep too small" on an isolbox
* diode while VDD falls at some crossings; 0.2 ns ran through at each of them.

* list the transistor terminals
* The power-up ratings are read from the two full runs up to the end of the
* first state, where both controls are low and the first state's tones still
* give the path gains.
shell python3 $ROOT/benches/save_terminals.py ant rx tx pa antenna txen rxen vdd vddh
source terminals.cir

* VDD first
save $terminals
tran 0.2n $&tstop
write vdd_first.raw

* VDDH first
alterparam vddfirst=0
reset
save $terminals
tran 0.2n $&tstop
write vddh_first.raw

* Each single supply runs again to the end of the first state.

* VDDH alone
alterparam vddfirst=1
alterparam vddon=0
reset
save $terminals
tran 0.2n $&t1
write vddh_only.raw

* VDD alone
alterparam vddon=1
alterparam vddhon=0
reset
save $terminals
tran 0.2n $&t1
write vdd_only.raw
.endc
.end

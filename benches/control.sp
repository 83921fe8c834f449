* OTTIS control inputs: thresholds, current and capacitance
.include $ROOT/ip/ottis.spice

* timing: each input ramps up over tramp, holds, and ramps down
.param tramp=4u thold=1u
.param tstop={4*(tramp+thold)}

* supplies
vvdd vdd 0 dc {vdd}
vvddh vddh 0 dc {vddh}

* TXEN ramps with RXEN low, then RXEN with TXEN low, straight from ideal sources
* so that the pins' current is the sources' current
.param tsecond={2*thold+2*tramp}
vtxen txen 0 dc 0 ac 1 pwl(0 0 {thold} 0 {thold+tramp} {vdd} {2*thold+tramp} {vdd} {tsecond} 0)
vrxen rxen 0 dc 0 ac 0 pwl(0 0 {tsecond+thold} 0 {tsecond+thold+tramp} {vdd} {tsecond+2*thold+tramp} {vdd}
+ {2*tsecond} 0)

* RF ports terminated in 50 ohm
xdut ant tx rx txen rxen vdd vddh 0 ottis
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

.csparam tstop={tstop}
.csparam vdd={vdd}

.control
set num_threads=1

* input admittance at 10 MHz from the operating point: each pin alone, inputs low
op
write op.raw
ac lin 1 10meg 10meg
write ac_txen.raw
alter @vtxen[acmag]=0
alter @vrxen[acmag]=1
ac lin 1 10meg 10meg
write ac_rxen.raw
alter @vrxen[acmag]=0

* slow ramps: thresholds and static current
save v(txen) v(rxen) i(vtxen) i(vrxen) v(vdd) v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx)
+ v(xdut.xdrv.vgh)
tran 2n $&tstop
write ramps.raw
.endc
.end

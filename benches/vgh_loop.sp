* OTTIS VGH rail loop gain
* The schematic of ottis_vgh alone, its loop broken at SENSE by Tian's two
* injections: a series voltage source from VGH (the return side) to SENSE (the
* amplifier side), and a current source into SENSE. Each load runs once with
* each injection.
.include $ROOT/ip/ottis_vgh.spice

* loads
* Gate charge: 1.6 pC of shunt gates over the 20 ns in which a level shifter's
* output stage charges them, taken as its mean current of 80 uA.
.param iload=0 vac=1 iac=0

vvddh vddh 0 dc {vddh}
xvgh vddh vgh sense 0 ottis_vgh

* break the loop at SENSE
vinj sense vgh dc 0 ac {vac}
iinj 0 sense dc 0 ac {iac}

* The on shunt gates stay on VGH in every mode: 0.7 pF behind about 3 kohm of
* the level shifter's output device.
rgates vgh gates 3k
cgates gates 0 0.7p
iload vgh 0 dc {iload}

* pick the powered state
* With an ideal current load the rail also solves with VGH below ground and the
* pass device off, a state that a transient start-up never reaches.
.nodeset v(vgh)=2.4 v(sense)=2.4

.control
set num_threads=1

* bleed only
ac dec 20 10m 10g
write bleed_voltage.raw
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10m 10g
write bleed_current.raw

* gate-charge load
alterparam iload=80u
alterparam vac=1
alterparam iac=0
reset
ac dec 20 10m 10g
write charge_voltage.raw
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10m 10g
write charge_current.raw

* operating point of each load, for the log
op
print v(vgh) v(xvgh.gate) i(vvddh)
.endc
.end

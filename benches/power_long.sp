* OTTIS power handling at 12 dBm after ten time constants
.param pin_large=12
* Ten time constants of the slowest bias node at ss_cold, twice the power bench's hold.
.param hold=500n
.include $ROOT/benches/power.inc
.csparam pin_large={pin_large}
.csparam tstart={hold}
* Run 5% past the 10 periods, since the first saved point falls just after tstart.
.csparam tstop={hold+1.05*window}

.control
set num_threads=1
save all

* small-signal run from the operating point
tran 6p $&tstop $&tstart 6p
write small.raw

* large-signal run
alterparam pin=$&pin_large
reset
tran 6p $&tstop $&tstart 6p
write large.raw
.endc
.end

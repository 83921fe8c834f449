* OTTIS power handling at one level of the power curve
* make power_curve sets pin_large (dBm) for each run; the deck has no default.
* Five time constants of the slowest bias node (deep n-well, about 45 ns at ss_cold).
.param hold=250n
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

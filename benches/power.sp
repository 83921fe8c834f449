* OTTIS power handling at 12 dBm
.param pin_large=12
* Five time constants of the slowest bias node (deep n-well, about 45 ns at ss_cold).
.param hold=250n
.include $ROOT/benches/power.inc
.csparam pin_large={pin_large}
* The small-signal run starts settled, from the operating point, and 30 ns
* lets the gate and load ringing pass, as in benches/antenna.sp.
.csparam small_start=30n
.csparam small_stop={30n+1.05*window}
* Run 5% past the 10 periods, since the first saved point falls just after the start.
.csparam large_start={hold}
.csparam large_stop={hold+1.05*window}

* A 12 ps step puts 35 points in each period; the stress scan fits each peak
* between its samples (measure/stress.py), and the step moved the compression
* by 0.0007 to 0.0013 dB from 6 ps at tt and ff_hot (doc/ci_run.md).
.control
set num_threads=1

* list the transistor terminals
shell python3 $ROOT/benches/save_terminals.py ant pa
source terminals.cir

* small-signal run from the operating point
save $terminals
tran 12p $&small_stop $&small_start 12p
write small.raw

* large-signal run
alterparam pin=$&pin_large
reset
save $terminals
tran 12p $&large_stop $&large_start 12p
write large.raw
.endc
.end

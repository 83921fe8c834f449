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

.control
set num_threads=1

* read the save list: the transistor terminals and the nets the post reads
* The list comes from the netlist of this run (measure/saves.py). reset drops
* every save, so each run saves the list again. It starts with v(pa), so that
* a missing list leaves too few nets to measure.
shell python3 $ROOT/measure/saves.py saves.txt ant pa
set saves = ( v(pa) )
fopen list saves.txt r
fread net $list length
while $length >= 0
  set saves = ( $saves $net )
  fread net $list length
end
fclose $list

* small-signal run from the operating point
save $saves
tran 6p $&small_stop $&small_start 6p
write small.raw

* large-signal run
alterparam pin=$&pin_large
reset
save $saves
tran 6p $&large_stop $&large_start 6p
write large.raw
.endc
.end

* OTTIS quiescent current in each control state
.include $ROOT/benches/control_states.inc

.save i(vvdd) i(vvddh) v(xdut.gtx) v(xdut.grx) v(xdut.gstx) v(xdut.gsrx) v(xdut.xdrv.vgh) v(vdd)

.control
set num_threads=1
tran 1n 8u
write idle.raw
.endc
.end

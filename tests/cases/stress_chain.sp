* Stress scan case: two levels of hierarchy and stand-in transistors
* The stand-ins are resistors, so every terminal voltage is a known share of vin.
vin in 0 sin(0 2 1e9)
xdut in 0 block

.subckt block top bottom
xinner top mid bottom inner
* gate at ground: vgs = -mid, vgd = -top, vds = top - mid
xm1 top 0 mid bottom sg13_hv_nmos w=1u l=0.6u
.ends block

.subckt inner a m b
r1 a m 3k
r2 m b 1k
* gate at a: vgs = a, vgd = a - m, vds = m
xm2 m a b b sg13_lv_nmos w=1u l=0.13u
.ends inner

.subckt sg13_lv_nmos d g s b w=1u l=1u
rstand d s 1g
.ends sg13_lv_nmos

.subckt sg13_hv_nmos d g s b w=1u l=1u
rstand d s 1g
.ends sg13_hv_nmos

.control
set num_threads=1
tran 10p 3n 1n
write stress.raw
.endc
.end

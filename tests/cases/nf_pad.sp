* Matched 1 dB pad for the noise figure measurement
* The source resistor is at 290 K: this ngspice reads instance temp 27 C high.
.param z0=50 attenuation_db=1
.param k={pwr(10, attenuation_db/20)}
.param rseries={z0*(k-1)/(k+1)} rshunt={2*z0*k/(k*k-1)}
.temp 16.85

* source and pad
vsrc in 0 dc 0 ac 1
rsrc in ant {z0} temp=-10.15
r1 ant mid {rseries}
r2 mid 0 {rshunt}
r3 mid rx {rseries}

* noiseless load
rload rx 0 {z0} noisy=0

.control
set num_threads=1
noise v(rx) vsrc lin 5 2.3e9 2.5e9 1
setplot noise1
write noise.raw
.endc
.end

* Matched 1 dB pad for the S-parameter measurement
.param z0=50 attenuation_db=1
.param k={pwr(10, attenuation_db/20)}
.param rseries={z0*(k-1)/(k+1)} rshunt={2*z0*k/(k*k-1)}

* ports and pad
v1 ant 0 dc 0 ac 1 portnum 1 z0=50
v2 rx 0 dc 0 ac 1 portnum 2 z0=50
r1 ant mid {rseries}
r2 mid 0 {rshunt}
r3 mid rx {rseries}

.control
set num_threads=1
sp lin 5 2.3e9 2.5e9
write sp.raw
.endc
.end

* Made-up kit for the characterisation tests
* Each part has a known small-signal answer:
*   lv channel 10 ohm at Vgs over 0.5 V, else 10 kohm; Cds 50 fF + 10 fF/V; Cg 100 fF + 20 fF/V to ground
*   hv channel 50 ohm at Vgs over 1.0 V, else 100 kohm; Cds 20 fF + 2 fF/V; Cg 80 fF + 10 fF/V to ground
*   rhigh 1 kohm per um of l; cap_cmim 1.5 fF/um2; isolbox 1 Gohm
.temp 27
.param vdd=1.2
.param vddh=3.3

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
bch d s i=v(d,s)*(v(g,s) > 0.5 ? 0.1 : 1e-4)
cds d s c='50f + 10f*v(d,s)'
cg g 0 c='100f + 20f*v(g)'
.ends

.subckt sg13_hv_nmos d g s b w=1u l=0.6u ng=1
bch d s i=v(d,s)*(v(g,s) > 1.0 ? 0.02 : 1e-5)
cds d s c='20f + 2f*v(d,s)'
cg g 0 c='80f + 10f*v(g)'
.ends

.subckt rhigh a z sub w=0.5u l=1u b=0
r1 a z {l*1e9}
.ends

.subckt cap_cmim p m w=1u l=1u
c1 p m {w*l*1.5e-3}
.ends

.subckt isolbox body well sub w=1u l=1u
r1 body well 1g
.ends

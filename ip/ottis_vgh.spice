* OTTIS regulated VGH rail
* An hv PMOS pass device from VDDH regulates VGH to the voltage at which a stack
* of two diode-connected hv NMOS draws as much current as a long hv NMOS with its
* gate on the rail. Both currents come from the rail itself, so the rail needs
* no VDD and starts with VDDH alone. SENSE is the feedback input: ottis_drv ties
* it to VGH, and the loop-gain bench breaks the loop there.
.subckt ottis_vgh VDDH VGH SENSE VSS

* pass device
* 120 um: at 20 um VGH was still 8% low 50 ns after a shunt-gate edge at tt.
XMP VGH GATE VDDH VDDH sg13_hv_pmos w=120u l=0.5u ng=24
* Couples the pass gate to VGH, so a dip turns the pass device on at once; it is
* also the loop's Miller capacitor. 44 um: the gate follows most of a dip.
XCC GATE VGH cap_cmim w=44u l=44u
* Holds the pass gate up while VDDH ramps: without it XCC makes the pass device
* a diode and VGH reaches 3.1 V at ff_hot. It also takes back part of XCC's coupling.
XCV GATE VDDH cap_cmim w=31u l=31u

* decouple VGH
* Holds the first few nanoseconds of an edge before the pass device answers.
XCR VGH VSS cap_cmim w=48u l=48u

* sense the rail: stack current
* Two diodes of W/L 0.1 draw 1.4 uA at 2.4 V; near their zero temperature
* coefficient, so the set point moves little with temperature.
XMS1 SENSE SENSE FEED VSS sg13_hv_nmos w=0.3u l=3u ng=1
XMS2 FEED FEED VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1

* copy the stack current up to VDDH
* The replica matches the lower diode; the cascode on SENSE keeps it under 1.7 V.
XMA CASA FEED VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1
XMAC MIRROR SENSE CASA VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMPA MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=1u l=2u ng=1
* Sources the stack current into the pass gate: a high rail turns the pass device off.
XMPX GATE MIRROR VDDH VDDH sg13_hv_pmos w=1u l=2u ng=1

* sink the reference current
* A long device in strong inversion with its gate on the rail: 1.5 uA at 2.4 V,
* a flatter curve than the stack, so the two cross once near 2.4 V.
XMB CASB SENSE VSS VSS sg13_hv_nmos w=0.3u l=30u ng=1
* Wide, so its low gate-source voltage leaves the long device in saturation.
XMBC GATE SENSE CASB VSS sg13_hv_nmos w=4u l=0.6u ng=1

* clamp the pass gate
* Two diodes hold the pass device's gate within about 2 V of VDDH in a dip or at
* power-up, under the 2.7 V limit at every corner.
XMC1 CLAMP CLAMP VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1
XMC2 GATE GATE CLAMP VDDH sg13_hv_pmos w=0.5u l=1u ng=1

* shunt an overshoot
* Once the pass gate is near VDDH, the mirror's excess current flows through this
* device into a 40:1 NMOS mirror that pulls VGH down. Off in regulation.
* At 10:1 the 120 um pass device held a second state at ff_hot, VGH 3.5 V.
XMXT MID MIRROR GATE VDDH sg13_hv_pmos w=1u l=0.5u ng=1
* split the idle pass-gate voltage
* The branch carries no current in regulation, so without a held MID the whole
* pass-gate voltage fell across XMXT: 3.04 V at ff, -40 C, VDDH 3.63 V.
* The follower holds MID near FEED less one threshold, where the cascode on
* the same gate is off; an overshoot lifts MID past FEED plus one threshold.
XMXC TOP FEED MID VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMXK VGH FEED MID VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMZC SHUNTD SENSE TOP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMZD SHUNTD SHUNTD VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMZ VGH SHUNTD VSS VSS sg13_hv_nmos w=40u l=1u ng=8
* bleed the rail
* About 3 uA more standing current in the pass device, so it leaves
* subthreshold sooner in a dip.
XMQ VGH VGH VSS VSS sg13_hv_nmos w=0.3u l=18u ng=1
.ends ottis_vgh

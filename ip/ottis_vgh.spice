* OTTIS shunt gate-drive rail
* VGH sits one diode-connected hv PMOS drop below VDDH: 2.75 V at ff, 105 C,
* VDDH 3.63 V and 2.12 V at ss, 105 C, VDDH 2.97 V.
.subckt ottis_vgh VDDH VGH VSS

* drop VDDH by one diode
* W/L of 1 keeps it in strong inversion at the bleed current.
XMD VGH VGH VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1

* bleed VGH
* A long diode-connected hv NMOS sinks 1.47 uA at tt with no resistor in the path.
XMB VGH VGH VSS VSS sg13_hv_nmos w=0.3u l=30u ng=1

* decouple VGH
* The diode supplies only microamps, so this 3.5 pF carries the shunt gate
* charge of a level-shifter edge: VGH sags about 17% when the 0.7 pF TX shunt
* gates switch on and recovers within about 1 us.
XCD VGH VSS cap_cmim w=48u l=48u
.ends ottis_vgh

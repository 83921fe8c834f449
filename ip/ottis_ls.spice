* OTTIS level shifter, VDD to VGH
* OFF high with OFFB low drives OUT low (shunt off); OFFB high with OFF low
* drives OUT to VGH (shunt on). Both inputs low, as when VDD is absent,
* also drives OUT to VGH, at power-up and from a held off state.
.subckt ottis_ls OFF OFFB OUT VGH VSS

* pull the latch down
* Half this width still flips at ss, -40 C, vdd 1.08 V, VGH 2.9 V with mismatch.
XMN1 A OFF VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4
XMN2 B OFFB VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4

* cancel the pull-downs' charge
* A falling input dumps its channel charge into A or B. Each dummy, half the
* pull-down with drain and source shorted, takes it back from the other input's
* rising edge.
XMCA A OFFB A VSS sg13_hv_nmos w=4u l=0.6u ng=2
XMCB B OFF B VSS sg13_hv_nmos w=4u l=0.6u ng=2

* pull the latch up
* Each pull-up has a series device gated by its own side's input. A high input
* leaves that device only VGH - vdd of drive, which limits the pull-up that the
* input NMOS fights; a low input leaves it fully on for a fast rising edge.
XMPA1 PA OFF VGH VGH sg13_hv_pmos w=2u l=0.5u ng=1
XMP1 A B PA VGH sg13_hv_pmos w=2u l=0.5u ng=1
XMPA2 PB OFFB VGH VGH sg13_hv_pmos w=2u l=0.5u ng=1
XMP2 B A PB VGH sg13_hv_pmos w=2u l=0.5u ng=1

* keep B low in the on state
* With both inputs low nothing else holds B; long so that it barely slows a flip.
XMK B A VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1

* detect both inputs low
* X rises only while A is low and neither input is high. In the off state OFF
* holds X low against the long OFF-gated PMOS: about 55 nA at tt, the only
* static current of the block.
XMX1 PX A VGH VGH sg13_hv_pmos w=0.3u l=0.5u ng=1
XMX2 X OFF PX VGH sg13_hv_pmos w=0.3u l=20u ng=1
XMX3 X OFF VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMX4 X OFFB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* Between the inputs' edges X floats, and the long PMOS's gate charge pulled it
* 0.4 V below VSS at ss_cold; 24 fF holds it within 0.15 V.
XCX X VSS cap_cmim w=4u l=4u
* A fast OFF edge couples through XMX2's long gate into PX, which floats while
* A is high, and lifted it 0.5 V over VGH (3.1 V across XMX2 at ss_cold); 54 fF
* to VGH holds it.
XCPX PX VGH cap_cmim w=6u l=6u

* force the on state
* Overpowers the fully-on B pull-up once X is high.
XMD B X VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* buffer A to OUT
XMI1P C A VGH VGH sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N C A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* Drives 0.7 pF of shunt gates behind about 3 kohm.
XMI2P OUT C VGH VGH sg13_hv_pmos w=12u l=0.5u ng=4
XMI2N OUT C VSS VSS sg13_hv_nmos w=6u l=0.6u ng=2
.ends ottis_ls

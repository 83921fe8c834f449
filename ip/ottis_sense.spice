* OTTIS shunt gate sense
* HIGH says that the shunt's gate line has risen (above about 0.8 V); ON says
* that the gate itself, behind its Rg, is within 10% of VGH. An hv inverter on
* VDD reads the line (0 to VGH) and draws no current in either state; a
* replica of the shunt gate's Rg and gate capacitance (rhigh from LB into SG and an
* hv MOS gate on SG, in ottis_drv, sized per arm) then covers the gate's rise
* behind the line. The replica charges only through its RC and is
* reset at once, so ON never outlives the line or the command: a low line or
* RESETB low (the command says off) puts it back to the start. VDD absent leaves
* ON and HIGH low.
.subckt ottis_sense LINE RESETB ON HIGH LB SG VDD VSS

* read the line
* The PMOS's gate rises to VGH above its VDD source: off, not stressed (hv).
XMLP LB LINE VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMLN LB LINE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* say the line is high
* lv, since an hv inverter on LB took 9 ns at ss_cold (VDD 1.08 V against hv
* thresholds near 0.9 V). The line's edge kicks LB past VDD through the hv
* overlap capacitance; with the drawn wiring on LB the kick is tens of mV.
XMHP HIGH LB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHN HIGH LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset the replica
* A low line or an off command pulls SG to VDD in under 1 ns.
XMRL SG HIGH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMRC SG RESETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* detect the gate on
* Switches near Vtn, then buffered, as the series gates' detectors in ottis_ctrl.
XMOP ON1 SG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON ON1 SG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMO2P ON2 ON1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMO2N ON2 ON1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO3P ON ON2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMO3N ON ON2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ottis_sense

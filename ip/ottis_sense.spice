* OTTIS shunt gate sense
* ON rises once a shunt's gate, behind its Rg, has come within 10% of VGH, and
* falls soon after the gate line falls. An hv inverter on VDD reads the line
* (0 to VGH) at about 0.8 V and draws no current in either state; an rhigh-MIM
* replica of the shunt gate's Rg and gate capacitance then covers the gate's rise
* behind the line. VDD absent leaves ON low.
.subckt ottis_sense LINE ON VDD VSS

* read the line
* The PMOS's gate rises to VGH above its VDD source: off, not stressed (hv).
* The line's 2.4 V edge kicks LB about 0.3 V past VDD through the overlap
* capacitance; only hv drains and the replica's resistor see LB, since an lv
* gate there reached 1.53 V.
XMLP LB LINE VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMLN LB LINE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* replicate the shunt gate
* 7.5 kohm into 0.38 pF (TX) and 10 kohm into 0.29 pF (RX) take about 7 ns from
* the line's rise to 90% of VGH at tt; the replica, pulled down by the hv NMOS,
* crosses VDD/2 about 6 ns after it. Shortest length that keeps ff_hot in order,
* as for the series gates' replicas in ottis_ctrl.
XRSG LB SG VSS rhigh w=0.5u l=14u b=0
XCSG SG VSS cap_cmim w=11.5u l=11.5u

* detect the gate on
XMOP ON SG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON ON SG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ottis_sense

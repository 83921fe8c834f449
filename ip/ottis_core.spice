* OTTIS switch core
.subckt ottis_core ANT TX RX GTX GRX GSTX GSRX VDD VSS

* TX series switch
* 240 um of 5 um fingers keeps Ron near 4 ohm at ss_hot.
XM_TX TX gate_tx ANT body_tx sg13_lv_nmos w=240u l=0.13u ng=48
XRG_TX GTX gate_tx VSS rhigh w=0.5u l=1.45u b=0
XRB_TX body_tx VSS VSS rhigh w=0.5u l=3.0u b=0
XD_TX body_tx well_tx VSS isolbox w=29u l=9u
* Rw of 85 kohm stays above 50 kohm at rhigh bcs and 105 C.
XRW_TX well_tx VDD VSS rhigh w=0.5u l=26.2u b=0

* RX series stack, ANT side
XM_RX1 ANT gate_rx1 mid_rx body_rx1 sg13_lv_nmos w=320u l=0.13u ng=64
XRG_RX1 GRX gate_rx1 VSS rhigh w=0.5u l=1.14u b=0
XRB_RX1 body_rx1 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_RX1 body_rx1 well_rx1 VSS isolbox w=37u l=9u
XRW_RX1 well_rx1 VDD VSS rhigh w=0.5u l=26.2u b=0

* RX series stack, RX side
XM_RX2 mid_rx gate_rx2 RX body_rx2 sg13_lv_nmos w=320u l=0.13u ng=64
XRG_RX2 GRX gate_rx2 VSS rhigh w=0.5u l=1.14u b=0
XRB_RX2 body_rx2 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_RX2 body_rx2 well_rx2 VSS isolbox w=37u l=9u
XRW_RX2 well_rx2 VDD VSS rhigh w=0.5u l=26.2u b=0

* TX shunt stack, TX side
XM_STX1 TX gate_stx1 mid_stx body_stx1 sg13_hv_nmos w=130u l=0.6u ng=26
XRG_STX1 GSTX gate_stx1 VSS rhigh w=0.5u l=3.0u b=0
XRB_STX1 body_stx1 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_STX1 body_stx1 well_stx1 VSS isolbox w=31u l=9u
XRW_STX1 well_stx1 VDD VSS rhigh w=0.5u l=26.2u b=0

* TX shunt stack, VSS side
XM_STX2 mid_stx gate_stx2 VSS body_stx2 sg13_hv_nmos w=130u l=0.6u ng=26
XRG_STX2 GSTX gate_stx2 VSS rhigh w=0.5u l=3.0u b=0
XRB_STX2 body_stx2 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_STX2 body_stx2 well_stx2 VSS isolbox w=31u l=9u
XRW_STX2 well_stx2 VDD VSS rhigh w=0.5u l=26.2u b=0

* RX shunt
XM_SRX RX gate_srx VSS body_srx sg13_hv_nmos w=100u l=0.6u ng=20
XRG_SRX GSRX gate_srx VSS rhigh w=0.5u l=3.0u b=0
XRB_SRX body_srx VSS VSS rhigh w=0.5u l=3.0u b=0
XD_SRX body_srx well_srx VSS isolbox w=25u l=9u
XRW_SRX well_srx VDD VSS rhigh w=0.5u l=26.2u b=0

* DC bias of the RF nodes
XRD_ANT ANT VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_TX TX VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_RX RX VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_MIDRX mid_rx VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_MIDSTX mid_stx VSS VSS rhigh w=0.5u l=6.08u b=0

* balance the off stacks
XCB_RX ANT mid_rx cap_cmim w=5.8u l=5.8u
XCB_STX TX mid_stx cap_cmim w=5.8u l=5.8u
.ends ottis_core

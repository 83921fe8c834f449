* Made-up cells for the characterisation tests: a flat macro and its core
* The flat macro writes stx1 with drain and source swapped, as the extraction may.
* Path pieces: 0.2 + 0.3 ohm on tx, 0.1 + 0.1 on rx1, 0.4 on stx2 (drain on VSS).
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS
xcore_xm_tx TX__xcore_xm_tx xcore_gate_tx ANT__xcore_xm_tx xcore_body_tx sg13_lv_nmos w=240u l=0.13u ng=48
xcore_xrg_tx GTX xcore_gate_tx VSS rhigh w=0.5u l=5u b=0
xcore_xrb_tx VSS xcore_body_tx VSS rhigh w=0.5u l=10u b=0
xcore_xd_tx xcore_body_tx xcore_well_tx VSS isolbox w=29u l=9u
xcore_xrw_tx VDD xcore_well_tx VSS rhigh w=0.5u l=85u b=0
RPATH0 TX TX__xcore_xm_tx 0.2
RPATH1 ANT ANT__xcore_xm_tx 0.3
xcore_xm_rx1 ANT__xcore_xm_rx1 xcore_gate_rx1 xcore_mid_rx__xcore_xm_rx1 xcore_body_rx1 sg13_lv_nmos w=320u l=0.13u ng=64
xcore_xrg_rx1 GRX xcore_gate_rx1 VSS rhigh w=0.5u l=4u b=0
xcore_xrb_rx1 VSS xcore_body_rx1 VSS rhigh w=0.5u l=10u b=0
xcore_xd_rx1 xcore_body_rx1 xcore_well_rx1 VSS isolbox w=37u l=9u
xcore_xrw_rx1 VDD xcore_well_rx1 VSS rhigh w=0.5u l=85u b=0
RPATH2 ANT ANT__xcore_xm_rx1 0.1
RPATH3 xcore_mid_rx xcore_mid_rx__xcore_xm_rx1 0.1
xcore_xm_rx2 xcore_mid_rx xcore_gate_rx2 RX xcore_body_rx2 sg13_lv_nmos w=320u l=0.13u ng=64
xcore_xrg_rx2 GRX xcore_gate_rx2 VSS rhigh w=0.5u l=4u b=0
xcore_xrb_rx2 VSS xcore_body_rx2 VSS rhigh w=0.5u l=10u b=0
xcore_xd_rx2 xcore_body_rx2 xcore_well_rx2 VSS isolbox w=37u l=9u
xcore_xrw_rx2 VDD xcore_well_rx2 VSS rhigh w=0.5u l=85u b=0
xcore_xm_stx1 xcore_mid_stx xcore_gate_stx1 TX xcore_body_stx1 sg13_hv_nmos w=130u l=0.6u ng=26
xcore_xrg_stx1 GSTX xcore_gate_stx1 VSS rhigh w=0.5u l=7.5u b=0
xcore_xrb_stx1 VSS xcore_body_stx1 VSS rhigh w=0.5u l=10u b=0
xcore_xd_stx1 xcore_body_stx1 xcore_well_stx1 VSS isolbox w=31u l=9u
xcore_xrw_stx1 VDD xcore_well_stx1 VSS rhigh w=0.5u l=85u b=0
xcore_xm_stx2 VSS xcore_gate_stx2 xcore_mid_stx__xcore_xm_stx2 xcore_body_stx2 sg13_hv_nmos w=130u l=0.6u ng=26
xcore_xrg_stx2 GSTX xcore_gate_stx2 VSS rhigh w=0.5u l=7.5u b=0
xcore_xrb_stx2 VSS xcore_body_stx2 VSS rhigh w=0.5u l=10u b=0
xcore_xd_stx2 xcore_body_stx2 xcore_well_stx2 VSS isolbox w=31u l=9u
xcore_xrw_stx2 VDD xcore_well_stx2 VSS rhigh w=0.5u l=85u b=0
RPATH4 xcore_mid_stx xcore_mid_stx__xcore_xm_stx2 0.4
xcore_xm_srx RX xcore_gate_srx VSS xcore_body_srx sg13_hv_nmos w=100u l=0.6u ng=20
xcore_xrg_srx GSRX xcore_gate_srx VSS rhigh w=0.5u l=10u b=0
xcore_xrb_srx VSS xcore_body_srx VSS rhigh w=0.5u l=10u b=0
xcore_xd_srx xcore_body_srx xcore_well_srx VSS isolbox w=25u l=9u
xcore_xrw_srx VDD xcore_well_srx VSS rhigh w=0.5u l=85u b=0
xcore_xrd_ant VSS ANT VSS rhigh w=0.5u l=20u b=0
xcore_xrd_tx VSS TX VSS rhigh w=0.5u l=20u b=0
xcore_xrd_rx VSS RX VSS rhigh w=0.5u l=20u b=0
xcore_xcb_rx ANT xcore_mid_rx cap_cmim w=5u l=4u
CWIRE0 ANT TX 1f
* drivers: series gates follow the enables, shunt gates and VGH at twice their supply
rgtx TXEN GTX 1
rgrx RXEN GRX 1
egstx GSTX 0 RXEN 0 2
egsrx GSRX 0 TXEN 0 2
evgh xdrv_vgh 0 VDD 0 2
.ends ottis

.subckt ottis_core ANT TX RX GTX GRX GSTX GSRX VDD VSS
XM_TX TX gate_tx ANT body_tx sg13_lv_nmos w=240u l=0.13u ng=48
XRG_TX GTX gate_tx VSS rhigh w=0.5u l=5u b=0
XRB_TX VSS body_tx VSS rhigh w=0.5u l=10u b=0
XM_RX1 ANT gate_rx1 mid_rx body_rx1 sg13_lv_nmos w=320u l=0.13u ng=64
XRG_RX1 GRX gate_rx1 VSS rhigh w=0.5u l=4u b=0
XRB_RX1 VSS body_rx1 VSS rhigh w=0.5u l=10u b=0
XM_RX2 mid_rx gate_rx2 RX body_rx2 sg13_lv_nmos w=320u l=0.13u ng=64
XRG_RX2 GRX gate_rx2 VSS rhigh w=0.5u l=4u b=0
XRB_RX2 VSS body_rx2 VSS rhigh w=0.5u l=10u b=0
XM_STX1 TX gate_stx1 mid_stx body_stx1 sg13_hv_nmos w=130u l=0.6u ng=26
XRG_STX1 GSTX gate_stx1 VSS rhigh w=0.5u l=7.5u b=0
XRB_STX1 VSS body_stx1 VSS rhigh w=0.5u l=10u b=0
XM_STX2 mid_stx gate_stx2 VSS body_stx2 sg13_hv_nmos w=130u l=0.6u ng=26
XRG_STX2 GSTX gate_stx2 VSS rhigh w=0.5u l=7.5u b=0
XRB_STX2 VSS body_stx2 VSS rhigh w=0.5u l=10u b=0
XM_SRX RX gate_srx VSS body_srx sg13_hv_nmos w=100u l=0.6u ng=20
XRG_SRX GSRX gate_srx VSS rhigh w=0.5u l=10u b=0
XRB_SRX VSS body_srx VSS rhigh w=0.5u l=10u b=0
XRD_ANT VSS ANT VSS rhigh w=0.5u l=20u b=0
XRD_TX VSS TX VSS rhigh w=0.5u l=20u b=0
XRD_RX VSS RX VSS rhigh w=0.5u l=20u b=0
.ends ottis_core

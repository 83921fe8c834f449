* Made-up core for the model tests: six switch devices, their gate nets and wiring
.subckt ottis_core ANT TX RX GTX GRX GSTX GSRX VDD VSS
XM_TX TX__xm_tx gate_tx ANT__xm_tx body_tx sg13_lv_nmos w=240u l=0.13u ng=48
XM_RX1 ANT gate_rx1 mid_rx body_rx1 sg13_lv_nmos w=320u l=0.13u ng=64
XM_RX2 mid_rx gate_rx2 RX body_rx2 sg13_lv_nmos w=320u l=0.13u ng=64
XM_STX1 mid_stx gate_stx1 TX body_stx1 sg13_hv_nmos w=130u l=0.6u ng=26
XM_STX2 VSS gate_stx2 mid_stx body_stx2 sg13_hv_nmos w=130u l=0.6u ng=26
XM_SRX RX gate_srx VSS body_srx sg13_hv_nmos w=100u l=0.6u ng=20
XRG_TX GTX gate_tx VSS rhigh w=0.5u l=1.45u b=0
* a body net is outside the model: this capacitor is dropped
CWIRE0 ANT body_tx 2e-15
CWIRE1 ANT VSS 1e-18
.ends ottis_core

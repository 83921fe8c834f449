* OTTIS switch core
.subckt ottis_core ANT TX RX GTX GRX GSTX GSRX VDD VSS

* Each device sits in its own isolated p-well (isolbox: p-well, deep n-well, substrate).
* Rb ties the p-well to VSS and Rw ties the deep n-well to VDD, so both float at 2.4 GHz
* and the body follows the channel of an off device.
* rhigh sizes: w=0.5u gives about 320 ohm + 3.24 kohm per um of l at typical.
* Rw is 85 kohm, which stays above 50 kohm at rhigh bcs and 105 C (0.61x).
* isolbox sizes enclose the device's fingers with 2 um of well edge on each side.
* Rg of 5 kohm (M_TX) and 2.8 kohm (M_RX) keep the on-gate time constant under 3 ns at ss_cold,
* and far above the 0.3 to 0.6 kohm gate reactance at 2.4 GHz, so the gates bootstrap.
* M_TX's Rg stays at 5 kohm: its gate rides the channel's swing at 12 dBm, and half of it
* takes M_TX past the lv rating. The RX arm's 30% lower Rg costs about 0.08 dB of RX loss.

* TX series switch
* 240 um in 48 fingers of 5 um: Ron 2.6 ohm at tt, 3.7 ohm at ss_hot.
XM_TX TX gate_tx ANT body_tx sg13_lv_nmos w=240u l=0.13u ng=48
XRG_TX GTX gate_tx VSS rhigh w=0.5u l=1.45u b=0
XRB_TX body_tx VSS VSS rhigh w=0.5u l=3.0u b=0
XD_TX body_tx well_tx VSS isolbox w=29u l=9u
XRW_TX well_tx VDD VSS rhigh w=0.5u l=26.2u b=0

* RX series stack, ANT side
* Two 320 um devices: 3.9 ohm on at tt, 5.6 ohm at ss_hot; off, each holds half the TX swing.
XM_RX1 ANT gate_rx1 mid_rx body_rx1 sg13_lv_nmos w=320u l=0.13u ng=64
XRG_RX1 GRX gate_rx1 VSS rhigh w=0.5u l=0.77u b=0
XRB_RX1 body_rx1 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_RX1 body_rx1 well_rx1 VSS isolbox w=37u l=9u
XRW_RX1 well_rx1 VDD VSS rhigh w=0.5u l=26.2u b=0

* RX series stack, RX side
XM_RX2 mid_rx gate_rx2 RX body_rx2 sg13_lv_nmos w=320u l=0.13u ng=64
XRG_RX2 GRX gate_rx2 VSS rhigh w=0.5u l=0.77u b=0
XRB_RX2 body_rx2 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_RX2 body_rx2 well_rx2 VSS isolbox w=37u l=9u
XRW_RX2 well_rx2 VDD VSS rhigh w=0.5u l=26.2u b=0

* TX shunt stack, TX side
* Rg of 3 kohm keeps the on-gate time constant near 1.6 ns at ss_cold, still ten times
* the gates' reactance at 2.4 GHz (7.5 kohm took 4 ns and held up each mode change).
* On, the stack is 35 ohm at tt and 69 ohm at ss_hot.
XM_STX1 TX gate_stx1 mid_stx body_stx1 sg13_hv_nmos w=130u l=0.6u ng=26
XRG_STX1 GSTX gate_stx1 VSS rhigh w=0.5u l=0.83u b=0
XRB_STX1 body_stx1 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_STX1 body_stx1 well_stx1 VSS isolbox w=31u l=9u
XRW_STX1 well_stx1 VDD VSS rhigh w=0.5u l=26.2u b=0

* TX shunt stack, VSS side
XM_STX2 mid_stx gate_stx2 VSS body_stx2 sg13_hv_nmos w=130u l=0.6u ng=26
XRG_STX2 GSTX gate_stx2 VSS rhigh w=0.5u l=0.83u b=0
XRB_STX2 body_stx2 VSS VSS rhigh w=0.5u l=3.0u b=0
XD_STX2 body_stx2 well_stx2 VSS isolbox w=31u l=9u
XRW_STX2 well_stx2 VDD VSS rhigh w=0.5u l=26.2u b=0

* RX shunt
* 100 um: Ron 23 ohm at tt and 45 ohm at the low VGH of ss_hot.
XM_SRX RX gate_srx VSS body_srx sg13_hv_nmos w=100u l=0.6u ng=20
* Rg of 3.5 kohm gives about 1.5 ns on-gate time constant at ss_cold, twelve times the
* gate's reactance at 2.4 GHz (10 kohm gave 4.2 ns).
XRG_SRX GSRX gate_srx VSS rhigh w=0.5u l=0.98u b=0
XRB_SRX body_srx VSS VSS rhigh w=0.5u l=3.0u b=0
XD_SRX body_srx well_srx VSS isolbox w=25u l=9u
XRW_SRX well_srx VDD VSS rhigh w=0.5u l=26.2u b=0

* bias the RF nodes at 0 V
XRD_ANT ANT VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_TX TX VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_RX RX VSS VSS rhigh w=0.5u l=6.08u b=0
XRD_MIDRX mid_rx VSS VSS rhigh w=0.5u l=6.08u b=0
* The off TX shunt stack rectifies at 12 dBm and pulls mid_stx negative. 5 kohm holds
* the offset near 50 mV at ff_hot, where 20 kohm let it reach 140 mV and unbalance the stack.
XRD_MIDSTX mid_stx VSS VSS rhigh w=0.5u l=1.445u b=0

* balance the off stacks
* 40 fF across M_RX1 evens the RX stack within 2% at tt.
XCB_RX ANT mid_rx cap_cmim w=5.1u l=5.1u
* The hv stack's drain junctions make its division change with the polarity of the swing,
* and one 51 fF capacitor left a 0.58 to 0.60 share. 136 fF across M_STX1 with 100 fF
* across M_STX2 swamps the junctions and evens the split at tt and ff_hot.
XCB_STX1 TX mid_stx cap_cmim w=9.5u l=9.5u
XCB_STX2 mid_stx VSS cap_cmim w=8.1u l=8.1u
.ends ottis_core

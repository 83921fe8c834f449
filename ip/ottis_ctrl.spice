* OTTIS control decode and buffers
* gtx = TXEN and not RXEN, grx = RXEN and not TXEN. Make after break: a
* falling series gate or a shunt turning on acts at once; a rising series gate
* or a shunt turning off waits on an rhigh-MIM delay that tracks the core's
* gate RC. STXOFF is high in TX mode, SRXOFF in RX mode; each B output is the
* complement for its level shifter.
.subckt ottis_ctrl TXEN RXEN GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB VDD VSS

* invert inputs
XMTIP TXB TXEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTIN TXB TXEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRIP RXB RXEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRIN RXB RXEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* decode tx = nor(TXB, RXEN)
XMTDP1 TN1 TXB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTDP2 TXM RXEN TN1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTDN1 TXM TXB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTDN2 TXM RXEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* decode rx = nor(RXB, TXEN)
XMRDP1 RN1 RXB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMRDP2 RXM TXEN RN1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMRDN1 RXM RXB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRDN2 RXM TXEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* invert requests
XMTQP TXMB TXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTQN TXMB TXM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRQP RXMB RXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRQN RXMB RXM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* delay TX make
* TXD charges through rhigh into the MIM cap and resets at once through the
* NMOS. The TX make waits on the slow RX gate (4 kohm, 0.85 pF) falling, so
* this resistor is 1.4 times the RX one: GTX rises 14.1 ns after the edge at
* ss_cold and 4.3 ns at ff_hot.
XMTCP TXR TXMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRTD TXR TXD VSS rhigh w=0.5u l=14u b=0
XCTD TXD VSS cap_cmim w=11.5u l=11.5u
XMTCN TXD TXMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* delay RX make
* Waits on the TX gate (5 kohm, 0.35 pF) and the TX shunt: GRX rises 10.8 ns
* after the edge at ss_cold and 3.3 ns at ff_hot.
XMRCP RXR RXMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRRD RXR RXD VSS rhigh w=0.5u l=10u b=0
XCRD RXD VSS cap_cmim w=11.5u l=11.5u
XMRCN RXD RXMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* enable TX, okb = nand(tx, delayed tx)
XMTAP1 TXOKB TXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAP2 TXOKB TXD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAN1 TXOKB TXM TN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTAN2 TN2 TXD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* enable RX
XMRAP1 RXOKB RXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAP2 RXOKB RXD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAN1 RXOKB RXM RN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRAN2 RN2 RXD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* drive GTX
* A few hundred ohms against 5 kohm of gate resistance.
XMGTP GTX TXOKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMGTN GTX TXOKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* drive GRX
XMGRP GRX RXOKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMGRN GRX RXOKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* drive TX shunt commands
* Each line drives the hv input gates of one level shifter. A command that
* fell in 100 ps dumped enough channel charge to pull the shifter's latch and
* detector nodes 0.3 to 0.5 V below VSS, which put 3.2 V across its hv devices
* at ff_hot. The long, weak pull-downs make each fall a few ns; rises stay fast,
* so a shunt still turns off at once.
XMSTP STXOFF TXOKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSTN STXOFF TXOKB VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
XMSTBP STXOFFB STXOFF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSTBN STXOFFB STXOFF VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1

* drive RX shunt commands
XMSRP SRXOFF RXOKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSRN SRXOFF RXOKB VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
XMSRBP SRXOFFB SRXOFF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSRBN SRXOFFB SRXOFF VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
.ends ottis_ctrl

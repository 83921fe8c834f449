* OTTIS control decode and sequencing
* tx = TXEN and not RXEN, rx = RXEN and not TXEN. Each step of a mode change
* waits for the gate that it depends on: STXON and SRXON say that the TX and RX
* shunt gates are on (ottis_sense), and rhigh-MIM replicas of the series gates'
* Rg and gate capacitance say where those gates are.
*   GTX    = (tx or not STXON) and RX gates off and SRXON
*   STXOFF = tx and TX gate on
*   GRX    = SRXOFF = rx and TX gate off and STXON
* TX to RX: the TX shunts turn on at once, M_TX opens once they are on, and the
* RX arm makes once M_TX is off. RX to TX: the RX arm opens and M_SRX turns on
* at once, M_TX makes once both are done, and the TX shunts turn off once M_TX
* is on. The term "not STXON" holds M_TX on while the TX shunts come up; no
* other state has the TX shunts off, so it needs no latch. Isolate and missing
* VGH (no shunt sensed on) keep both series gates low. STXOFF is high in TX
* mode, SRXOFF in RX mode; each B output is the complement for its level shifter.
.subckt ottis_ctrl TXEN RXEN STXON SRXON GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB VDD VSS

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

* invert tx request
XMTQP TXMB TXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTQN TXMB TXM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* replicate the TX gate
* GTX through rhigh into a MIM, like M_TX's gate behind its 5 kohm Rg. Sized so
* that TXG crosses VDD/2 once the gate has risen past 90% (its slower edge, with
* the channel's charge) or fallen below 10%. At ss_cold the detector's threshold
* moves about 15% from VDD/2 (Vtn + |Vtp| is above VDD), which adds 3 to 5 ns,
* so the length is the shortest that keeps ff_hot in order.
XRTG GTX TXG VSS rhigh w=0.5u l=9.5u b=0
XCTG TXG VSS cap_cmim w=11.5u l=11.5u

* detect TX gate on and off
XMTGP TXOFFS TXG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTGN TXOFFS TXG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTOP TXONS TXOFFS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTON TXONS TXOFFS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* replicate the RX gates
* GRX into the same kind of RC as the RX gates' 4 kohm Rg; only their fall is
* waited on.
XRRG GRX RXG VSS rhigh w=0.5u l=11u b=0
XCRG RXG VSS cap_cmim w=11.5u l=11.5u

* detect RX gates off
XMRGP RXOFFS RXG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRGN RXOFFS RXG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* hold M_TX until the TX shunts are on, hold = nand(not tx, STXON)
XMHP1 TXHOLD TXMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHP2 TXHOLD STXON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHN1 TXHOLD TXMB HN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMHN2 HN1 STXON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* enable TX, okb = nand(hold, RX gates off, SRXON)
XMTAP1 TXOKB TXHOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAP2 TXOKB RXOFFS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAP3 TXOKB SRXON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAN1 TXOKB TXHOLD TN2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMTAN2 TN2 RXOFFS TN3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMTAN3 TN3 SRXON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* release the TX shunts, offb = nand(tx, TX gate on)
XMSAP1 STXOKB TXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSAP2 STXOKB TXONS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSAN1 STXOKB TXM SN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSAN2 SN1 TXONS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* enable RX, okb = nand(rx, TX gate off, STXON)
XMRAP1 RXOKB RXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAP2 RXOKB TXOFFS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAP3 RXOKB STXON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAN1 RXOKB RXM RN2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMRAN2 RN2 TXOFFS RN3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMRAN3 RN3 STXON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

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
* at ff_hot. The short, narrow pull-downs make each fall about 1.5 ns at tt; at
* 0.15/1.5 um it took 10 ns and held up every shunt turning on.
XMSTP STXOFF STXOKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSTN STXOFF STXOKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMSTBP STXOFFB STXOFF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSTBN STXOFFB STXOFF VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* drive RX shunt commands
XMSRP SRXOFF RXOKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSRN SRXOFF RXOKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMSRBP SRXOFFB SRXOFF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSRBN SRXOFFB SRXOFF VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends ottis_ctrl

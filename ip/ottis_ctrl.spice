* OTTIS control decode and sequencing
* tx = TXEN and not RXEN, rx = RXEN and not TXEN. The RX arm, which protects the
* LNA, conducts only while M_TX is off and the TX shunts are on; each of its
* waits reads the gate's real state in both directions. STXON and SRXON say that
* the TX and RX shunt gates are on (ottis_sense, reset at once by an off command
* or a low line), STXHIGH that the TX shunt line has risen, and rhigh-MIM
* replicas of the series gates, charged at once and discharged through their
* RC, say that a series gate is off.
*   GTX    = (tx or not STXHIGH) and RX gates off and SRXON
*   STXOFF = tx and RX gates off and SRXON
*   GRX    = SRXOFF = rx and TX gate off and STXON
* TX to RX: the TX shunt line rises at once, M_TX opens once the line is up
* while the shunt gates rise behind it, and the RX arm makes once M_TX is off and
* the TX shunt gates are on. RX to TX: the RX arm opens and M_SRX turns on at
* once; M_TX makes and the TX shunts are released together once both are done,
* and the level shifter's delay keeps M_TX ahead. The term "not STXHIGH" holds
* M_TX on while the TX shunt line is low, so the TX node is never left open to
* the power amplifier through a reversal. Isolate and missing VGH (no shunt
* sensed on) keep both series gates low. STXOFF is high in TX mode, SRXOFF in RX
* mode; each B output is the complement for its level shifter, and STXRESETB and
* SRXRESETB (low while a shunt is commanded off) reset the shunt senses.
.subckt ottis_ctrl TXEN RXEN STXON SRXON STXHIGH GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB STXRESETB SRXRESETB VDD VSS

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
* GTX's driver input charges TXG to VDD at once; TXG discharges through rhigh
* into the gate of an lv NMOS, like M_TX's gate behind its 5 kohm Rg, so TXG
* crosses the detector's threshold once the gate has fallen below 10%, and a
* gate that has begun to rise is never read as off. A MOS gate, not a MIM, so
* that the replica follows the real gate's capacitance over process.
XRTG GTX TXG VSS rhigh w=0.5u l=6.38u b=0
XMTGX VSS TXG VSS VSS sg13_lv_nmos w=8u l=2u ng=1
* The charge switch is wide so that a runt on GTX (a request reversed as its
* make begins) still charges TXG past the detector; at 2 um a 0.6 ns runt left
* TXG at 0.53 V, read as off while M_TX's gate was at 0.22 V.
XMTGC TXG TXOKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1

* detect TX gate off
* A narrow PMOS against a wide NMOS switches near Vtn, which is high where the
* real gate's tail below threshold is quick (ss_cold) and low where it is slow
* (ff_hot), so the detector makes up for part of the replica's spread. A CMOS
* inverter near VDD/2 left 6.8 ns of margin at ss_cold for 1.3 ns at ff_hot.
* Two inverters then drive the wiring.
XMTGP TXOFF1 TXG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTGN TXOFF1 TXG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMTG2P TXOFF2 TXOFF1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTG2N TXOFF2 TXOFF1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTG3P TXOFFS TXOFF2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTG3N TXOFFS TXOFF2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* replicate the RX gates
* The same, for the RX gates' 4 kohm Rg.
XRRG GRX RXG VSS rhigh w=0.5u l=5.74u b=0
XMRGX VSS RXG VSS VSS sg13_lv_nmos w=8u l=2u ng=1
XMRGC RXG SRXRESETB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1

* detect RX gates off
* As for the TX gate.
XMRGP RXOFF1 RXG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRGN RXOFF1 RXG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMRG2P RXOFF2 RXOFF1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRG2N RXOFF2 RXOFF1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRG3P RXOFFS RXOFF2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMRG3N RXOFFS RXOFF2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* hold M_TX until the TX shunt line is up, hold = nand(not tx, STXHIGH)
XMHP1 TXHOLD TXMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHP2 TXHOLD STXHIGH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHN1 TXHOLD TXMB HN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMHN2 HN1 STXHIGH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* enable TX, okb = nand(hold, RX gates off, SRXON)
XMTAP1 TXOKB TXHOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAP2 TXOKB RXOFFS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAP3 TXOKB SRXON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTAN1 TXOKB TXHOLD TN2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMTAN2 TN2 RXOFFS TN3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMTAN3 TN3 SRXON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* release the TX shunts, offb = nand(tx, RX gates off, SRXON)
XMSAP1 STXRESETB TXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSAP2 STXRESETB RXOFFS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSAP3 STXRESETB SRXON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSAN1 STXRESETB TXM SN1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMSAN2 SN1 RXOFFS SN2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMSAN3 SN2 SRXON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* enable RX, okb = nand(rx, TX gate off, STXON)
XMRAP1 SRXRESETB RXM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAP2 SRXRESETB TXOFFS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAP3 SRXRESETB STXON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRAN1 SRXRESETB RXM RN2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMRAN2 RN2 TXOFFS RN3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMRAN3 RN3 STXON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* drive GTX
* A few hundred ohms against 5 kohm of gate resistance.
XMGTP GTX TXOKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMGTN GTX TXOKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* drive GRX
XMGRP GRX SRXRESETB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMGRN GRX SRXRESETB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* drive TX shunt commands
* Each line drives the hv input gates of one level shifter and about 0.1 pF of
* wiring. OFF and OFFB switch together from one internal node, so that each
* shifter input's charge dummy takes back the other's charge as it is dumped. A
* command that fell in 100 ps once pulled the shifter's latch nodes 0.3 to
* 0.5 V below VSS; 1/0.13 um pull-downs into the wiring give about 0.5 ns, and
* the slow 0.3/0.5 um ones they replace took 2 ns and held up every shunt.
XMSIP STXOFFI STXRESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSIN STXOFFI STXRESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSTP STXOFF STXRESETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSTN STXOFF STXRESETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSTBP STXOFFB STXOFFI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSTBN STXOFFB STXOFFI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* drive RX shunt commands
XMSRIP SRXOFFI SRXRESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSRIN SRXOFFI SRXRESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSRP SRXOFF SRXRESETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSRN SRXOFF SRXRESETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSRBP SRXOFFB SRXOFFI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSRBN SRXOFFB SRXOFFI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ottis_ctrl

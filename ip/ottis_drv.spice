* OTTIS gate drivers
* Control decode and sequencing, one level shifter and one gate sense per shunt
* arm, and the VGH rail. Drawn by layout/drivers.py: its wiring comes from
* extraction, so no wire loads here.
.subckt ottis_drv TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS

* decode and sequence modes
XCTRL TXEN RXEN STXON SRXON STXHIGH GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB STXRESETB SRXRESETB VDD VSS ottis_ctrl

* shift TX shunt command
XLSTX STXOFF STXOFFB GSTX VGH VSS ottis_ls

* shift RX shunt command
XLSRX SRXOFF SRXOFFB GSRX VGH VSS ottis_ls

* sense the shunt gates
XSSTX GSTX STXRESETB STXON STXHIGH STXLB STXSG VDD VSS ottis_sense
XSSRX GSRX SRXRESETB SRXON SRXHIGH SRXLB SRXSG VDD VSS ottis_sense

* replicate the shunt gates
* rhigh into an hv PMOS gate, so that the replica follows the shunts' Rg and hv
* gate capacitance over process; SG falls from VDD as the gate rises. Each is
* the shortest that keeps its step in order at ff_hot.
XRSTX STXLB STXSG VSS rhigh w=0.5u l=5.89u b=0
XMSTX VDD STXSG VDD VDD sg13_hv_pmos w=10u l=4u ng=1
XRSRX SRXLB SRXSG VSS rhigh w=0.5u l=5.14u b=0
XMSRX VDD SRXSG VDD VDD sg13_hv_pmos w=10u l=4u ng=1

* regulate VGH
* The rail senses itself here, at the block's port.
XVGH VDDH VGH VGH VSS ottis_vgh

.ends ottis_drv

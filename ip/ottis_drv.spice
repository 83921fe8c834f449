* OTTIS gate drivers
* Control decode and sequencing, one level shifter and one gate sense per shunt
* arm, and the VGH rail. Drawn by layout/drivers.py: its wiring comes from
* extraction, so no wire loads here.
.subckt ottis_drv TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS

* decode and sequence modes
XCTRL TXEN RXEN STXON SRXON GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB VDD VSS ottis_ctrl

* shift TX shunt command
XLSTX STXOFF STXOFFB GSTX VGH VSS ottis_ls

* shift RX shunt command
XLSRX SRXOFF SRXOFFB GSRX VGH VSS ottis_ls

* sense the shunt gates
XSSTX GSTX STXON VDD VSS ottis_sense
XSSRX GSRX SRXON VDD VSS ottis_sense

* regulate VGH
* The rail senses itself here, at the block's port.
XVGH VDDH VGH VGH VSS ottis_vgh

.ends ottis_drv

* OTTIS gate drivers
* Control decode, one level shifter per shunt arm and the VGH rail. Drawn by
* layout/drivers.py: its wiring comes from extraction, so no wire loads here.
.subckt ottis_drv TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS

* decode modes
XCTRL TXEN RXEN GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB VDD VSS ottis_ctrl

* shift TX shunt command
XLSTX STXOFF STXOFFB GSTX VGH VSS ottis_ls

* shift RX shunt command
XLSRX SRXOFF SRXOFFB GSRX VGH VSS ottis_ls

* regulate VGH
* The rail senses itself here, at the block's port.
XVGH VDDH VGH VGH VSS ottis_vgh

.ends ottis_drv

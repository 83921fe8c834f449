* OTTIS gate drivers
* Control decode, one level shifter per shunt arm and the VGH rail.
.subckt ottis_drv TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS

* decode modes
XCTRL TXEN RXEN GTX GRX STXOFF STXOFFB SRXOFF SRXOFFB VDD VSS ottis_ctrl

* shift TX shunt command
XLSTX STXOFF STXOFFB GSTX VGH VSS ottis_ls

* shift RX shunt command
XLSRX SRXOFF SRXOFFB GSRX VGH VSS ottis_ls

* derive VGH
XVGH VDDH VGH VSS ottis_vgh

* estimate wires between blocks
* Each command line runs about 50 um on Metal2; VGH runs about 100 um to both shifters.
XCWSTXOFF STXOFF VSS cparasitic c=5f
XCWSTXOFFB STXOFFB VSS cparasitic c=5f
XCWSRXOFF SRXOFF VSS cparasitic c=5f
XCWSRXOFFB SRXOFFB VSS cparasitic c=5f
XCWVGH VGH VSS cparasitic c=10f
.ends ottis_drv

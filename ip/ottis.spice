* OTTIS SPDT T/R switch macro
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS

* switch core
XCORE ANT TX RX GTX GRX GSTX GSRX VDD VSS ottis_core

* drivers
XDRV TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS ottis_drv

* estimate wires between core and drivers
* The gate lines run about 150 um on Metal2 beside the core.
XCWGTX GTX VSS cparasitic c=15f
XCWGRX GRX VSS cparasitic c=15f
XCWGSTX GSTX VSS cparasitic c=15f
XCWGSRX GSRX VSS cparasitic c=15f

* estimate RF pad straps
* Each port strap is about 60 um of TopMetal2 to the macro edge.
XCWANT ANT VSS cparasitic c=20f
XCWTX TX VSS cparasitic c=20f
XCWRX RX VSS cparasitic c=20f
.ends ottis

* OTTIS SPDT T/R switch macro
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS

* switch core
XCORE ANT TX RX GTX GRX GSTX GSRX VDD VSS ottis_core

* drivers
XDRV TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS ottis_drv
.ends ottis

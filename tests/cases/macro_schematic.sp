* macro with the drivers' VGH rail as its own block (test input)
.subckt ottis_core ANT TX RX GTX GRX GSTX GSRX VDD VSS
XM1 ANT GTX TX VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt ottis_vgh VDDH VGH VSS
XMD VGH VGH VDDH VDDH sg13_hv_pmos w=1u l=1u
.ends
.subckt ottis_drv TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS
XVGH VDDH VGH VSS ottis_vgh
XM2 GSRX GTX VGH VGH sg13_hv_pmos w=1u l=0.5u
.ends
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS
XCORE ANT TX RX GTX GRX GSTX GSRX VDD VSS ottis_core
XDRV TXEN RXEN GTX GRX GSTX GSRX VDD VDDH VSS ottis_drv
.ends
xdut ant tx rx txen rxen vdd vddh 0 ottis

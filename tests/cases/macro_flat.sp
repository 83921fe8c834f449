* macro as one flat, extracted ottis (test input)
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS
xcore_xm_tx TX__xcore_xm_tx xcore_gate_tx ANT xcore_body_tx sg13_lv_nmos w=240u l=0.13u ng=48
xcore_xrg_tx GTX xcore_gate_tx VSS rhigh w=0.5u l=1.45u b=0
xdrv_xvgh_xmd xdrv_vgh xdrv_vgh VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1
xdrv_xlsrx_xmi2p GSRX xdrv_xlsrx_c xdrv_vgh xdrv_vgh sg13_hv_pmos w=12u l=0.5u ng=4
RPATH0 TX TX__xcore_xm_tx 0.35
CWIRE0 GTX VSS 1.5e-14
.ends ottis
xdut ant tx rx txen rxen vdd vddh 0 ottis

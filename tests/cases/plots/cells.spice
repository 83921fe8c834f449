* The cells of bench switching (test input)
* ottis, extracted by the project
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS
xcore_xm_tx TX__xcore_xm_tx xcore_gate_tx ANT xcore_body_tx sg13_lv_nmos w=240u l=0.13u ng=48
xcore_xrg_tx GTX xcore_gate_tx VSS rhigh w=0.5u l=1.45u b=0
xdrv_xvgh_xmd xdrv_vgh xdrv_vgh VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1
RPATH0 TX TX__xcore_xm_tx 0.35
.ends ottis

* flat macro with stand-in devices (test input)
.subckt ottis ANT TX RX TXEN RXEN VDD VDDH VSS
xcore_xm_tx TX__xcore_xm_tx xcore_gate_tx ANT xcore_body_tx sg13_lv_nmos w=1u l=0.13u ng=1
xcore_xd_tx xcore_body_tx xcore_well_tx VSS isolbox w=29u l=9u
xdrv_xmp GTX TXEN xdrv_vgh xdrv_vgh sg13_hv_pmos w=1u l=0.5u ng=1
rpath TX TX__xcore_xm_tx 0.35
rgate GTX xcore_gate_tx 1k
rchain xcore_gate_tx hidden 1k
rhidden hidden VSS 1k
rvgh VDDH xdrv_vgh 1k
rgrx GRX VSS 1k
rgstx GSTX VSS 1k
rgsrx GSRX VSS 1k
.ends ottis

* stand-ins for the kit's devices
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rstand d s 1g
.ends sg13_lv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
rstand d s 1g
.ends sg13_hv_pmos

.subckt isolbox well deep substrate w=1u l=1u
rwell well deep 10k
rdeep deep substrate 10k
.ends isolbox

* Small isolated-well test cell: one lv NMOS of two 1 um fingers in a 9 um isolbox
.subckt well_cell D G S B W VSS
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
XD1 B W VSS isolbox w=9u l=9u
XRW W VSS VSS rhigh w=0.5u l=2u b=0
.ends well_cell

* isolated_nmos test cell
* Magic extracts no device for the p-well to nBuLay and nBuLay to substrate junctions,
* so NISO and VSS carry no device here.
.subckt isolated_nmos D G S B NISO VSS
XM1 D G S B sg13_lv_nmos w=20u l=0.13u ng=2
.ends isolated_nmos

* klvs_nmos: one sg13_lv_nmos, written the way our generators write netlists
.subckt klvs_nmos D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends klvs_nmos

* A ring cell's extraction that holds a transistor
.subckt sub_ring_x ring
XM1 ring ring ring ring sg13_lv_nmos w=1u l=0.13u
.ends

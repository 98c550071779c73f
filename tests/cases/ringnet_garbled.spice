* A cut-off extraction
.subckt sub_ring_x ring
%%%% 

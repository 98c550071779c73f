* A ring cell's extraction with a second labelled piece
.subckt sub_ring_x ring ring_2
.ends

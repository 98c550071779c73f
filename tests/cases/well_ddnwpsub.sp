* ddnwpsub at zero bias, as the well-junction check writes it into a subcircuit
Vw w 0 dc 0 ac 1
Xprobe w 0 probe

.control
ac lin 1 1meg 1meg
let junction_ff = -imag(i(vw)) / (2 * pi * 1meg) * 1e15
print junction_ff
.endc
.end

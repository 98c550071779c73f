* Stand-in CSA source with a cell whose set no .sets file holds

.subckt csa IN CSA VDD VSS
* input pair
Xinput fold IN VSS CSA IN VSS VSS npn_pair_csa_output
.ends csa

* Stand-in CSA source with an instance that has no comment above it

.subckt csa IN CSA VDD VSS
Xinput fold IN VSS CSA IN VSS VSS npn_pair_csa_input
.ends csa

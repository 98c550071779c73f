* Stand-in CSA source for the device table's tests

.subckt csa IN CSA VDD VSS
* input pair
Xinput fold IN VSS CSA IN VSS VSS npn_pair_csa_input

* feedback: two arrays
* with floating wells
Xarray_mid CSA IN well_mid moscap_array_csa_array_mid
Xarray_low CSA IN well_low moscap_array_csa_array_low
.ends csa

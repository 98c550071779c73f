* Stand-in netlist for the sizing tests: the channel's instance names on small cells, read and never simulated
.subckt npn_pair_t ca ba ea cb bb eb sub
XQA1 ca ba ea sub npn13G2 Nx=4 le=0.9u we=0.07u
XQB1 cb bb eb sub npn13G2 Nx=4 le=0.9u we=0.07u
XQA2 ca ba ea sub npn13G2 Nx=4 le=0.9u we=0.07u
.ends

.subckt moscap_array_t g c w
XU1 c g c w sg13_lv_pmos w=20u l=10u ng=1
XU2 c g c w sg13_lv_pmos w=20u l=10u ng=1
.ends

.subckt nmos_mirror_t in out VSS
XO1 out in VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XO2 out in VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XR1 in in VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends

.subckt cc_pair_t da ga db gb s body
XA1 da ga s body sg13_lv_pmos w=20u l=10u ng=1
XB1 db gb s body sg13_lv_pmos w=20u l=10u ng=1
XD1 body body s body sg13_lv_pmos w=20u l=10u ng=1
.ends

.subckt rppd_string_t a t1 b sub
XR1 a t1 sub rppd w=0.5u l=24u
XR2 t1 b sub rppd w=0.5u l=24u
XD1 sub sub sub rppd w=0.5u l=24u
.ends

.subckt cmim_array_t t1 b1 dum
XC1 t1 b1 cap_cmim w=23u l=23u
.ends

.subckt csa IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xinput fold IN VSS CSA IN VSS VSS npn_pair_t
Xsink IBF CSA VSS nmos_mirror_t
Xreplica von von von von copy VNW cc_pair_t
Xknee von knee1 vbl VSS rppd_string_t
Xarray_mid CSA IN well_mid moscap_array_t
Xarray_low CSA IN well_low moscap_array_t
Xservo_pair IN vbl servo_load CSA servo_tail VSS cc_pair_t
Xservo_load servo_load IN VDD nmos_mirror_t
Xintegrator_pair vc CSA integrator_load vbl integrator_tail VSS cc_pair_t
Xintegrator_cap vci VDD VDD cmim_array_t
Xzero vc zero_tap vci VSS rppd_string_t
Xpush IN vc pull_sense vc push_source VDD cc_pair_t
Xpull pull_drive IN VSS nmos_mirror_t
Xreset_pull idle RST idle POR VSS VSS cc_pair_t
Xwindow_sink window window_tap VSS VSS rppd_string_t
Xhand_buffer window hand VSS nmos_mirror_t
Xwell_mid VNW well_mid hand VDD VSS VSS cc_pair_t
Xwell_low VNW well_low hand VDD VSS VSS cc_pair_t
Xstartup_switch late startup_tail VSS nmos_mirror_t
Xstartup_pair startup_a startup_sense startup_b target startup_tail VSS cc_pair_t
Xstartup_gate startup_out vc hand VDD VSS VSS cc_pair_t
Xstartup_sense CSA startup_sense hand VDD VSS VSS cc_pair_t
Xtarget_window vbl target idle VDD VDD VSS cc_pair_t
Xlarge ls_drain CSA ls_drain CSA IN CSA cc_pair_t
.ends csa

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI csa
.ends frontend

* PAMPA channel: charge-sensitive amplifier, every device a primitive cell

.subckt csa IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI

* input pair: Q1 (A, two devices) folds into the cascode, Q2 (B) pulls the output directly
Xinput fold IN VSS CSA IN VSS VSS npn_pair_csa_input

* fold source, cascode and sink, all fed from IBF
Xfold_ref IBF pfold VSS nmos_mirror_csa_fold_ref
Xfold pfold fold VDD pmos_mirror_csa_fold
Xsink IBF CSA VSS nmos_mirror_csa_sink
Xcascode_ref IBF vcas VSS nmos_mirror_csa_cascode_ref
Xcascode_bias vcas copy VDD pmos_mirror_csa_cascode_bias
Xcascode CSA vcas CSA vcas fold VDD cc_pair_csa_cascode

* baseline: a copy of IN, the onset of one array unit below it, and the knee distance above that
Xreplica_npn copy copy VSS VSS VSS VSS VSS npn_pair_csa_replica
Xreplica von von von von copy VNW cc_pair_csa_replica
Xonset IBR von VSS nmos_mirror_csa_onset
Xknee_ref IBR pknee VSS nmos_mirror_csa_knee_ref
Xknee_source pknee vbl VDD pmos_mirror_csa_knee
Xknee von knee1 knee2 knee3 knee4 vbl VSS rppd_string_csa_knee

* feedback: two MOS-capacitor arrays with floating wells
Xarray_mid CSA IN well_mid moscap_array_csa_array_mid
Xarray_low CSA IN well_low moscap_array_csa_array_low
Xbleed well_mid vbl well_low vbl VNW VNW cc_pair_csa_bleed

* reset by RST or POR: feedback shorted, wells tied to VNW
Xrst_inverter RST rstb VDD VSS switch_csa_inverter
Xpor_inverter POR porb VDD VSS switch_csa_inverter
Xrst_gate IN CSA RST rstb VDD VSS switch_csa_reset
Xpor_gate IN CSA POR porb VDD VSS switch_csa_reset
Xrst_well_mid VNW well_mid RST rstb VDD VSS switch_csa_well
Xpor_well_mid VNW well_mid POR porb VDD VSS switch_csa_well
Xrst_well_low VNW well_low RST rstb VDD VSS switch_csa_well
Xpor_well_low VNW well_low POR porb VDD VSS switch_csa_well

* servo fast path: a weak transconductor from the CSA error into IN
Xservo_pair IN vbl servo_load CSA servo_tail VSS cc_pair_csa_servo_pair
Xservo_load servo_load IN VDD pmos_mirror_csa_servo_load
Xservo_tail IBS servo_tail VSS nmos_mirror_csa_servo_tail

* servo slow path: integrator on a MIM capacitor, driving a push-pull pair at IN
Xintegrator_pair vc CSA integrator_load vbl integrator_tail VSS cc_pair_csa_integrator_pair
Xintegrator_load integrator_load vc VDD pmos_mirror_csa_integrator_load
Xintegrator_tail IBI integrator_tail VSS nmos_mirror_csa_integrator_tail
Xintegrator_cap vc VDD VDD cmim_array_csa_integrator_cap
Xpush_degen VDD push_mid push_source VSS rppd_string_csa_push_degen
Xpush IN vc pull_sense vc push_source VDD cc_pair_csa_push
Xpull_ref IBS pull_sense VSS nmos_mirror_csa_pull_ref
Xpull_flip pull_sense pull_drive VDD pmos_mirror_csa_pull_flip
Xpull pull_drive IN VSS nmos_mirror_csa_pull

.ends csa

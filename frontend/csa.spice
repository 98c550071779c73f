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

* reset by RST, or by POR through a resistor. The start-up OTA reads the current that IN lacks
* across that resistor, which a closed gate alone makes too small to see.
Xrst_inverter RST rstb VDD VSS switch_csa_inverter
Xpor_inverter POR porb VDD VSS switch_csa_inverter
Xrst_gate IN CSA RST rstb VDD VSS switch_csa_reset
Xpor_sense IN por_sense VSS rppd_string_csa_por_sense
Xpor_gate por_sense CSA POR porb VDD VSS switch_csa_reset

* start-up window: held at VDD while RST or POR is high, then discharged through an rppd string.
* hand falls first and releases the start-up OTA and the wells, late cuts the OTA's tail after it.
Xreset_pull idle RST idle POR VSS VSS cc_pair_csa_window_pull
Xreset_ref ramp_ref IBF ramp_ref IBF VSS VSS cc_pair_csa_window_tap
Xreset_source ramp_ref idle VDD pmos_mirror_csa_window_source
Xreset_inverter idle resetting VDD VSS switch_csa_inverter
Xwindow_set VDD window resetting idle VDD VSS switch_csa_reset
Xwindow_sink window VSS VSS rppd_string_csa_window
Xwindow_cap window VSS VSS cmim_array_csa_window_cap
Xhand_inverter window handb VDD VSS switch_csa_inverter
Xhand_buffer handb hand VDD VSS switch_csa_inverter
Xlate_inverter window lateb VDD VSS switch_csa_low_inverter
Xlate_buffer lateb late VDD VSS switch_csa_inverter

* array wells tied to VNW until hand falls
Xwell_mid VNW well_mid hand handb VDD VSS switch_csa_well
Xwell_low VNW well_low hand handb VDD VSS switch_csa_well

* servo fast path: a weak transconductor from the CSA error into IN
Xservo_pair IN vbl servo_load CSA servo_tail VSS cc_pair_csa_servo_pair
Xservo_load servo_load IN VDD pmos_mirror_csa_servo_load
Xservo_tail IBS servo_tail VSS nmos_mirror_csa_servo_tail

* servo slow path: a symmetric OTA on a MIM capacitor, driving a push-pull pair at IN. Its flip
* is cascoded by a stacked diode, because the lv NMOS's current follows its drain voltage.
Xintegrator_pair integrator_a CSA integrator_b vbl integrator_tail VSS cc_pair_csa_integrator_pair
Xintegrator_load_a integrator_a flip_top VDD pmos_mirror_csa_integrator_load
Xintegrator_load_b integrator_b vc VDD pmos_mirror_csa_integrator_load
Xintegrator_flip integrator_flip flip_mid VSS nmos_mirror_csa_integrator_flip
Xflip_cascode_ref integrator_flip flip_top flip_top VSS switch_csa_flip_cascode
Xflip_cascode flip_mid vc flip_top VSS switch_csa_flip_cascode
Xintegrator_tail IBI integrator_tail VSS nmos_mirror_csa_integrator_tail
Xintegrator_cap vci VDD VDD cmim_array_csa_integrator_cap
Xzero vc vci VSS rppd_string_csa_zero
Xpush_degen VDD push_mid push_source VSS rppd_string_csa_push_degen
Xpush IN vc pull_sense vc push_source VDD cc_pair_csa_push
Xpull_ref IBS pull_sense VSS nmos_mirror_csa_pull_ref
Xpull_flip pull_sense pull_drive push_source pmos_mirror_csa_pull_flip
Xpull pull_drive IN VSS nmos_mirror_csa_pull

* large-signal path: a PMOS with the arrays' gate and channel voltages sinks from IN once the
* arrays invert, up to the limit that Xlimit sets. Its well is on the CSA, so that it sees the
* forward bias that the arrays' floating wells see as the CSA falls.
Xlarge ls_drain CSA ls_drain CSA IN CSA cc_pair_csa_large
Xlimit ls_drain IBF ls_drain IBF VSS VSS cc_pair_csa_limit

* start-up gain of the integrator: a symmetric OTA like the integrator, so that both balance
* the CSA at the same level, from the reset until hand falls. Its tail is cut only after late
* falls, because cutting it with the output gate open moves vc, and over about 0.3 us, because
* the tap's gate is IBF and a tap driven into its linear region at once kicks every fold mirror.
Xstartup_tap startup_tap IBF startup_tap IBF VSS VSS cc_pair_csa_startup_tap
Xstartup_switch startup_tail startup_tap late_slow VSS switch_csa_tail_switch
Xlate_delay late late_slow VSS rppd_string_csa_por_sense
Xlate_cap late_slow VSS VSS cmim_array_csa_late_cap
Xstartup_pair startup_a startup_sense startup_b target startup_tail VSS cc_pair_csa_startup_pair
Xstartup_load_a startup_a startup_flip VDD pmos_mirror_csa_startup_load
Xstartup_load_b startup_b startup_out VDD pmos_mirror_csa_startup_load
Xstartup_flip startup_bottom startup_drain VSS nmos_mirror_csa_startup_flip
Xstartup_cascode_ref startup_bottom startup_flip startup_flip VSS switch_csa_startup_cascode
Xstartup_cascode startup_drain startup_out startup_flip VSS switch_csa_startup_cascode
Xstartup_gate startup_out vc hand handb VDD VSS switch_csa_reset

* Both of its inputs are let go with its output, so that cutting its tail later puts no charge
* on the CSA or V_BL.
Xstartup_sense CSA startup_sense hand handb VDD VSS switch_csa_reset

* its target: IN during a reset, so that no current is left through the POR resistor, else V_BL
Xtarget_reset IN target resetting idle VDD VSS switch_csa_reset
Xtarget_window vbl target_window idle resetting VDD VSS switch_csa_reset
Xtarget_hand target_window target hand handb VDD VSS switch_csa_reset

.ends csa

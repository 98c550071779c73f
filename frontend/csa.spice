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

* reset by RST or POR: feedback shorted
Xrst_inverter RST rstb VDD VSS switch_csa_inverter
Xpor_inverter POR porb VDD VSS switch_csa_inverter
Xrst_gate IN CSA RST rstb VDD VSS switch_csa_reset
Xpor_gate IN CSA POR porb VDD VSS switch_csa_reset

* start-up window: held at VDD while RST or POR is high, then discharged through an rppd string.
* fast is high until the window falls to about 0.75 V. The integrator's start-up gain fades out
* as the window falls on through the tail switch's threshold, so that it outlasts the fast path's
* and takes up its current, and its pair leaves no step on V_BL.
Xreset_pull idle RST idle POR VSS VSS cc_pair_csa_window_pull
Xreset_ref ramp_ref IBF ramp_ref IBF VSS VSS cc_pair_csa_window_tap
Xreset_source ramp_ref idle VDD pmos_mirror_csa_window_source
Xreset_inverter idle resetting VDD VSS switch_csa_inverter
Xwindow_set VDD window resetting idle VDD VSS switch_csa_reset
Xwindow_sink window VSS VSS rppd_string_csa_window
Xwindow_cap window VSS VSS cmim_array_csa_window_cap
Xfast_inverter window fastb VDD VSS switch_csa_high_inverter
Xfast_buffer fastb fast VDD VSS switch_csa_inverter

* array wells tied to VNW until the window ends
Xwell_mid VNW well_mid fast fastb VDD VSS switch_csa_well
Xwell_low VNW well_low fast fastb VDD VSS switch_csa_well

* servo fast path: a weak transconductor from the CSA error into IN
Xservo_pair IN vbl servo_load CSA servo_tail VSS cc_pair_csa_servo_pair
Xservo_load servo_load IN VDD pmos_mirror_csa_servo_load
Xservo_tail IBS servo_tail VSS nmos_mirror_csa_servo_tail

* servo slow path: integrator on a MIM capacitor, driving a push-pull pair at IN
Xintegrator_pair vc CSA integrator_load vbl integrator_tail VSS cc_pair_csa_integrator_pair
Xintegrator_load integrator_load vc VDD pmos_mirror_csa_integrator_load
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

* start-up gain of the fast path, after a reset until the window ends
Xfast_tap fast_tap IBF fast_tap IBF VSS VSS cc_pair_csa_fast_tap
Xfast_enable fast_enabled fast_tap idle VSS switch_csa_tail_switch
Xfast_switch fast_boost_tail fast_enabled fast VSS switch_csa_tail_switch
Xfast_boost_pair IN vbl fast_boost_load CSA fast_boost_tail VSS cc_pair_csa_fast_boost
Xfast_boost_load fast_boost_load IN VDD pmos_mirror_csa_fast_boost_load

* start-up gain of the integrator: its own pair
Xstartup_tap startup_tap IBF startup_tap IBF VSS VSS cc_pair_csa_startup_tap
Xintegrator_switch integrator_boost_tail startup_tap window VSS switch_csa_tail_switch
Xintegrator_boost_pair vc CSA integrator_boost_load target integrator_boost_tail VSS cc_pair_csa_integrator_boost
Xintegrator_boost_load integrator_boost_load vc VDD pmos_mirror_csa_integrator_boost_load

* its target: IN during a reset, so that no current is left through the reset gates, else V_BL
Xtarget_reset IN target resetting idle VDD VSS switch_csa_reset
Xtarget_window vbl target idle resetting VDD VSS switch_csa_reset

.ends csa

Design review
=============

The plan of the channel was reviewed before any part of it was drawn, and
three times more as it changed, and each finding changed the design. The table gives the case that
failed, how much it matters, the change that the design now carries and the test
or run that must show it. A row says "not built yet" until its test exists and
is named in its place.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - With the feedback wells on fixed taps, the PMOS units' gate-to-well
       depletion capacitance (about 2.1 fF/um2) puts about 17 pF on the CSA
       output. At ss_hot the rise time at 45 fC is 29 to 42 ns, and 10 ns
       would take about 25 mS of gm (over 1.0 mA).
     - binding: rise_time, active_current
     - Array wells biased to V_NW through a high-value element, so that they
       float at signal speed. A 4 pF load budget on the CSA output, Cd
       included. Q2 adds its gm at the output. No common-emitter second stage,
       since it would make the loop non-inverting.
     - For the primitives, the moscap_gate_well stretch figure of the
       MOS-capacitor bench, 2.18 to 2.46 fF/um2 over the three arrays and
       the five corners (MOS-capacitor array report, ``make moscap-report`` at commit
       0c9eb1e). For the CSA, the wells float through csa_bleed and rise_time is met
       on the schematic at the five corners, 1.21 to 4.16 ns with the worst at
       ss_cold (``signoff sim signoff/frontend.toml charge --schematic`` at the
       five corners, with 1.5 pF standing in for Cd). The load budget is in the sizing
       report (``make sizing``). Not built yet: rise_time on the extracted
       channel.
   * - 2
     - The knees tracked VBE while the PMOS threshold moves by about 0.15 V.
       At ff, 85 C, 1.08 V the units are partly inverted at rest, and the
       sensitivity at 97 fC falls to 0.44 to 0.51 mV/fC whatever the array
       size or Cfb.
     - binding: sensitivity
     - V_BL set from a replica array unit plus a fixed knee distance (about
       0.2 V). ff_hot (ff, 1.08 V, 85 C) is a locked corner.
     - V_BL is the replica's onset plus a 14-segment rppd knee at a T/R current.
       sensitivity is met on the schematic at the five corners, 0.764 to 0.831
       mV/fC, the worst at ss_cold (``signoff sim signoff/frontend.toml charge
       --schematic`` at the five corners). Not built
       yet: sensitivity_mc and the extracted channel.
   * - 3
     - Base current peaks at ss_hot (beta about 320, 0.63 uA for Q1 alone),
       not at ss_cold. A base-current mirror with a gain of 7 to 10 from a
       small replica multiplies its shot noise to 1,600 to 2,150 e- at 25 ns.
     - binding: enc_25ns
     - No mirror with gain: the DC servo supplies the base current. Noise is
       budgeted at ss_hot.
     - Not built yet: enc_25ns at ss_hot, and the ENC integration compared
       once with a hand calculation.
   * - 4
     - The shaper amplifier output jumps by G times the CSA step before the RC
       stage, not G/e. With G = 3 it clips from 2 to 4.5 pC at ss_hot, and OUT
       follows the clip rather than the CSA.
     - schedule: stretch slopes, hand-over model
     - G at most 1.1 to 1.3, Cd about 1.5 pF inside the CSA load budget, and
       about 450 e- of Rf noise in the noise budget.
     - Not built yet: the amp_margin stretch row, and the shaper transfer in
       the sizing report.
   * - 5
     - ngspice's quasi-static PSP model moves a 10 um unit's channel charge in
       about 1 ns; the kit's non-quasi-static model (rfmode 1) takes about
       40 ns. At ss_hot the CSA goes 26 mV lower at 16 pC and overshoots by
       26% at 1 pC.
     - binding in silicon (csa_rails) while sign-off passes
     - Our own rerun of the 1 to 16 pC points with the array units at
       rfmode 1, set against sign-off's figures; 30 mV of extra rail margin;
       short units where the sensitivity allows.
     - For the primitives, the gate step of one W 20 um, L 10 um unit in the
       MOS-capacitor array report (``make moscap-report`` at commit 0c9eb1e): 90%
       of the channel charge in 0.93 ns with the plain model, 6.6 ns (tt) and
       7.2 ns (ss_hot) with rfmode 1. For the CSA, checks/nqs_rerun.tcl
       (``make nqs``) reruns 969 fC to 16 pC at tt and ss_hot with the 36 array
       units at rfmode 1. The lowest level falls from 231.8 to 133.6 mV at tt and
       from 176.6 to 98.6 mV at ss_hot, 78 to 98 mV rather than 26 mV, and the
       969 fC step overshoots by 30.5 to 31.8% against 7.5 to 7.9% quasi-static.
       Not met: the ss_hot level is under the specification's 100 mV, the
       30 mV of extra margin fails there, and unbuilt:study-nqs stays on the
       open list with these figures; checks/nqs_gate.tcl holds the run to that row.
   * - 6
     - A 100 ns supply ramp with EN high and RST low leaves IN near 0.3 V,
       charged only by the base-current feed and the saturated servo (well
       under 1 uA). Settling takes 5 to 12 us against 2 us.
     - binding: ramp_fast
     - A power-on reset closes a second reset gate from EN rising until
       0.3 us after the bias conducts. The enable and ramp benches run with
       RST low.
     - With a stand-in for the bias, the CSA misses enable_settle and
       ramp_fast and fails a 20 us ramp, since its baseline is outside the
       1% band after 2 us. Not built yet: the bias and the enable and ramp
       benches.
   * - 7
     - The enable and ramp benches judged 1% settling against their own last
       sample. With no start-up device the bias stays off, every node is flat
       after 0.5 us, settle_us passes, and the no_startup fault goes
       uncaught.
     - binding rows pass on a dead channel
     - The reference comes from an operating point with nodesets at the
       working state. When a final value is more than 5% off it, the whole
       window is printed. Windows are at least 20 us.
     - Not built yet: the enable bench with the no_startup fault, and a test
       deck with a dead bias.
   * - 8
     - The ring check flooded from the cell boundary with one tap layer. An
       open or missing inner ring (around Q1) hides behind an intact outer
       ring, and n-well rings are tapped with n+, not p+.
     - required layout check not met
     - Each ring is checked on its own, its own taps (p+ or n+) as walls. The
       required rings stand in a committed list, not written by the
       generator. The channel's ring fault opens the ring around Q1.
     - Primitives: checks/ringcheck.tcl with the required rings in
       primitives/FAMILY.rings, run by ``make ringcheck`` on every built
       cell that has a list. tests/ringcheck.test holds a closed ring, a
       one-unit gap in each side, a device outside its ring, an n-well ring
       with a gap, p+ and n+ rings standing in for each other, an opened and
       a missing inner ring inside a closed outer one, two nested rings of
       unequal size opened in turn with both orders of layout and list, a
       diffusion ring with no contact (the kit's npn13G2 carries one), a tap
       triangle over a gap, and unreadable inputs. The npn13G2 pairs are
       checked on their flattened .mag. The faults ring_open and ring_missing of
       signoff/primitives.toml are caught in signoff's faults check. Since
       the repair of the ring drawing, a ring also fails when its tap runs
       over the 0.34 um contact pitch without a cut ("ring contact gap"),
       and the stand-alone rings are checked around their own inner area.
       tests/ringcheck.test holds a side without cuts, a side with one
       contact at its corner, a strip 5 nm narrower than a cut, gaps of
       0.34 and 0.345 um, and strips stored in pieces. tests/sampled.test
       builds the five sampled rings that the old drawing left with one
       uncontacted side or a rounded tie area, and holds them to the ring
       check, the kit's KLayout LVS and signoff's drc. Not built yet:
       ring_open on the channel.
   * - 9
     - Cutting only the fold source to a tenth (26 uA) puts it below the
       sink. The CSA sits at 0 V, the 10% and 90% measures fail and the run
       is voided, which sign-off counts as no catch.
     - planted fault not caught
     - The fault cuts the reference branch that feeds both the fold source
       and the sink, so Q1 runs at a tenth. A charge whose step never reaches
       90% prints the window length as its rise time.
     - The charge bench prints the 170 ns window as the rise time of a step
       that never reaches 90% or a transient that stops, and tests/csa.test runs it
       on a copy of the CSA without its fold source (tests/cases/csa_no_fold.patch):
       every rise_ns reads 170 and the sensitivity fails, and the run does not
       void. Not built yet: the mirror_tenth fault, which waits for the bias
       block.
   * - 10
     - About 528 charge transients (sweep, mismatch, two fault reruns) at 10
       to 15 s each on the extracted channel, with the build, KLayout LVS and
       the primitives, come to 75 to 95 minutes on 2 cores.
     - schedule: CI limit of 60 minutes
     - CSA rows run at 10 ns only and share runs with the shaper rows.
       Transients end a few shaping times after the peak. The 1 ms ramp takes
       a coarse step until the supply is up. A fault rebuilds only the cell it
       touches. One transient's time is measured and written in the plan.
     - One charge transient of the CSA schematic takes about 4 s at tt (the
       sizing report gives the measured run). The charge deck runs no transient at
       the 45 ns code until the shaper exists, which halves the charge runs, and
       the frontend configuration's spec check took 34 CPU minutes at the five
       corners (``signoff run signoff/frontend.toml`` on the CSA schematic). Not built yet: CI's stage times on 2 cores and the
       time of one transient on the extracted channel.

Findings of the second review
-----------------------------

The second review looked at power pulsing, the servo and the shaping time.
Its findings reshaped the reset path, and the rows that they needed were added
to the specification.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 11
     - With EN low for milliseconds the floating array wells drift. The servo
       settles the CSA within 2 us, but the wells come back only through the
       high-value element, and 97 fC read 2 us after EN is under 0.70 mV/fC.
     - binding: sensitivity after every power pulse
     - Switches tie the wells to a driven V_NW (about 50 uA) while POR or RST
       is high and until the boost window ends.
     - Not built yet: enable_sensitivity, enable_rails, ramp_sensitivity and
       ramp_rails, from the wells at VSS.
   * - 12
     - A servo that carries the base current has about 12 uS, so a 45 fC step
       decays in 100 to 240 ns, and OUT at 45 ns peaks 22% low and undershoots
       by 22 to 31%.
     - binding: a second hit reads low
     - The servo is split into a weak fast path that sets T = Cf/gm and a slow
       integrating path that carries the DC current.
     - The CSA has both paths on schematic. The sizing report (``make
       sizing``, sweep servo) gives T of 2.2 to 2.6 us at tt, ss_hot and
       ff_cold, 3.5 us at ss_cold and 0.93 us at ff_hot, so the 2.8 us target
       is missed at four corners. Not built yet: out_undershoot.
   * - 13
     - No bench measured the shaping time, so a wrong tap or a weak tap gate
       at 1.08 V and -40 C would ship unseen.
     - binding: four shaping times
     - A shaping bench over every code and corner. Each tap gate stays under
       2% of the segment that it shorts.
     - Primitives: the switch report (``make switch-report``) gives the
       transmission gate's on-resistance at mid-supply at the five corners,
       2.6 kOhm at tt and 61 kOhm at ss_cold for switch_b, so a tap gate near
       mid-supply can't meet the 2% rule and the taps must sit where the
       gates see a low level. Not built yet: shape_peak, and the tap gates'
       share of each segment.
   * - 14
     - After POR the CSA sits 60 to 220 mV from V_BL, and a 2.5 us servo
       closes that in 6 to 25 us. An open-loop preset of the integrator would
       have to match the base current within 7 nA.
     - binding: enable_settle, ramp_fast
     - A start-up OTA on the integrator's output during POR, RST and an
       RC-timed window after each. During a reset it reads the current that
       IN lacks across an rppd string in series with the POR gate, so it
       presets vc closed-loop. Its output, inputs and the wells are released
       together when the window ends, and its tail stops later.
     - The start-up run (checks/startup.tcl, ``make startup``), which stands
       in for the enable bench until the bias exists, settles in 0.60 to 1.21 us
       after POR and 0.11 to 0.59 us after a 100 us RST at the five corners, with
       97 fC at 0.763 to 0.826 mV/fC (README, section on the servo).
       tests/servo_faults.test runs it at the five corners. The note on the
       start-up (doc/startup_study.md) gives the design and what the earlier
       one lacked. Not built yet: enable_settle, ramp_fast and
       enable_sensitivity.
   * - 15
     - Both shaper time constants equal to the code put the peaking time 27
       to 55% late at ss_hot.
     - binding: shape_peak at ss_hot and ss_cold
     - Peaking time measured from the start of the pulse, time constants
       centred below nominal, tap-gate resistance in the 10 ns budget.
     - Not built yet: shape_peak at the five corners.
   * - 16
     - Transients that stop a few shaping times after the peak never see the
       undershoot, so a servo with T of 0.4 us reads 0.17% and passes.
     - binding row blind to its own fault
     - 45 ns transients run 12 shaping times past the pulse or until the
       minimum is bracketed, and print a failing value otherwise. T is sized
       at the wcs passives (2.8 us).
     - Not built yet: out_undershoot, and a test patch with a four times
       faster fast path that the row must catch.
   * - 17
     - A weak fast path and a source-only slow path remove 16 pC at 0.3 to
       1.2 uA, the integrator winds up, and the CSA returns after 115 to
       400 us.
     - stretch: recovery
     - A large-signal path that conducts only once the arrays invert, limited
       to 5.7 uA (16 pC over 2.8 us). It misses that ceiling. Xlimit
       holds the drain current at 7.9 to 8.8 uA, and the device's source
       takes 18 to 25 uA out of IN after 16 pC, because its well on the
       CSA forward-biases the source junction (a scratch run with probes
       at ss_hot and ff_cold, and the sizing report, sweep startup). No hold of the
       integrator: each hold that we drew either left the operating point
       without a solution at ss_cold or gave the CSA a second, stuck state
       with 1 uA of leakage, and none shortened the recovery.
     - The recovery bench (benches/recovery.sp, signoff's stretch row
       recovery) reads 16.7 to 43.5 us at the five corners, with 5.7 to
       41.9 mV above the baseline afterwards. The limit of 10 us is missed at
       every corner. A decay no faster than 2.8 us from 16 pC to the 5 fC that
       leaves the CSA within 1% of its swing already takes 22.6 us, so the
       two figures of the plan conflict. tests/servo_faults.test keeps
       servo-no-hold as a listed miss, because the CSA has no hold.
   * - 18
     - Leakage of a hole-collecting electrode flows into IN with the signal's
       sign, and a source-only slow path saturates once it exceeds the base
       current (0.11 uA at ff_cold).
     - no row fails, the channel fails with a leaky sensor
     - Push-pull slow path, a weak-inversion PMOS source and NMOS sink.
     - The slow path is push-pull: a degenerated PMOS source, and a sink that
       takes over, mirrored 25 times, when the source carries less than 48 nA.
       leakage_sensitivity reads 0.760 to 0.823 mV/fC with 1 uA at the five corners
       (``signoff sim signoff/frontend.toml leakage --schematic`` at the five
       corners, the worst at ss_cold). At ff_cold the sink carries about
       0.91 uA with 1 uA of leakage, barely above the 0.9 uA that 1 uA of leakage less the base
       current needs, and with a further nodeset on the sink's gate the operating
       point settled in a second state that read 0.03 mV/fC. Not built yet: a
       margin on the sink's range at ff_cold.

Findings since, and of the third review
---------------------------------------

A scratch core with the replica and a real fold source, and then a review of
the changed plan, moved the knee distance, the input current, the load budget
and the servo's start-up. The CSA now exists on schematic, and the rows name
what covers them there. The shaper and the bias are not built yet.

.. list-table:: Findings since the second review
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 19
     - With V_BL 0.2 V above the replica's 100 nA onset, the units carry
       weak-inversion charge inside the high-gain range at the hot corners,
       and 97 fC reads 0.54 to 0.55 mV/fC at ss_hot and ff_hot.
     - binding: sensitivity
     - A knee distance of about 0.3 V. V_BL then reaches 0.77 V at ff_hot,
       so the cascode's headroom at 1.08 V is the next limit.
     - The knee distance is 0.24 V at -40 C to 0.43 V at 85 C (PTAT, from a T/R
       current through rppd). The sizing report sweeps it at ss_hot and ff_hot with
       the sensitivity at 45 and 97 fC and the cascode's headroom. sensitivity at
       ss_hot and ff_hot is 0.81 and 0.83 mV/fC at 97 fC on the schematic (``signoff run signoff/frontend.toml`` on the CSA schematic).
   * - 20
     - The loop formula behind the 4 pF budget takes gm at 27 C and leaves
       out the fold node. At ss_hot a 45 fC step rose in 10.7 ns with 4 pF
       on the CSA node and 300 uA in Q1 and Q2.
     - binding: rise_time
     - 300 to 450 uA in Q1 and Q2 with a load budget of 2.5 to 3.5 pF, the
       point chosen in the sizing report with the base-current noise.
     - Q1 and Q2 carry about 400 uA together at ss_hot (Q1 two devices of Nx 4,
       Q2 one). rise_time is met on the schematic, worst 4.16 ns at ss_cold and
       4.10 ns at ss_hot (``signoff sim signoff/frontend.toml charge
       --schematic`` at the five corners). tests/csa.test holds the 45 fC rise at tt
       to the plan's loop time constant from AC runs at the operating point.
       The load budget against the current is in the sizing report.
   * - 21
     - Rf's noise is kT/C noise on the shaper's Cf referred through
       C_rest/Cd, independent of the shaping time, 830 to 1016 e- at ss_hot
       rather than 450 e-.
     - binding: enc_25ns
     - G about 1.4 with V_SH near 0.2 V, Cd of 1.5 pF or more inside the
       load budget, Ci of 15 pF or more, the amplifier held to about 350 e-.
     - Not built yet: enc_25ns at the five corners, and the noise bench's
       hand calculation with the Rf and Ri terms in this form.
   * - 22
     - The reference follows the rppd corner, so ff_hot carries 1.22 times
       the ss_hot current, and a channel sized at 0.79 mA at ss_hot draws
       0.96 to 1.17 mA at ff_hot.
     - binding: active_current at ff_hot
     - A weak-inversion beta multiplier (current as T/R), every branch sized
       at ss_hot to 0.78 mA or less. Bench-driven bias ports follow the same
       law until the bias exists.
     - Every CSA bench drives the bias ports by the T/R law (ss_hot value times
       T/358.15 K times 286 over rsh_rppd), so the CSA rows are judged at the
       currents the bias will give, 1.22 times the ss_hot figure at ff_hot. The
       CSA's supply current at each corner is in the sizing report. Not built yet:
       active_current, which waits for the bias and the shaper.
   * - 23
     - Boosting the fast and slow paths by one factor leaves the loop's slow
       root at 1/tau_i, so the integrator still settles in tens of
       microseconds after POR.
     - binding: enable_settle, ramp_fast, enable_sensitivity,
       ramp_sensitivity
     - The integrator gets a start-up OTA of its own, 1200 to 16000 times
       gm_i (sizing report, sweep startup), with a resistor in series with
       its capacitor for damping. The fast path has no start-up gain, because
       a start-up pair that holds the CSA at V_BL weakens the OTA's pull on
       vc, and a scratch run with one missed the 2 us limit at four corners.
     - The start-up run at the five corners (``make startup``), and
       tests/servo_faults.test: a copy without the start-up gains and a copy
       with both paths boosted by 40 must each miss the 2 us limit at
       ff_cold, where the CSA itself settles inside it. Not built yet: the
       enable and ramp benches.
   * - 24
     - The floating wells' junction to substrate is in no simulated netlist,
       so 0.5 to 0.8 pF of CSA load is invisible to rise_time.
     - binding: rise_time, rise_time_mc
     - The load budget counts the junction from the drawn wells, and our own
       variant of the charge bench adds it as diodes at the well nets.
     - checks/well_junction.tcl (``make well-junction``) adds one ddnwpsub per
       array well, 4668 um2 and 430 um from each drawn well (535 fF at zero bias),
       to a copy of the schematic and runs the charge bench at the five corners with
       and without it, failing on a rise time over 10 ns. The sizing report counts
       the junction in the load budget. Not built yet: the same run on the
       extracted channel.

Findings of the fourth review
-----------------------------

The first CSA on schematic was measured at the five corners, and the plan was
then read against it. Rows 25 to 28 came from those runs and from scratch
simulations, and rows 29 to 32 from a reading of the changed plan by hand
calculation and small .noise runs of kit devices.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 25
     - The shaper amplifier drives Ri into Ci, about 1 mA for a 0.3 V CSA
       step at the 10 ns code. An output limited to 160 uA moved the peak of
       that step from 12.4 to 17.1 ns and cut it by 24% in a scratch run.
     - binding: shape_peak at 1.6 pC, 10 ns
     - A class-AB output that sources and sinks at least 1.5 mA on a step,
       its quiescent current in the budget.
     - Not built yet: the shaper, shape_peak at 1.6 pC at the five corners
       and the slew check in the shaper's sizing report.
   * - 26
     - The CSA's mirror ratios grow at the fast corner, so it draws 1.305
       times its ss_hot current at ff_hot, and the channel comes to about
       1.07 mA there.
     - binding: active_current at ff_hot
     - Every fold branch cut to about 75%, the CSA at 0.45 mA or less at
       ss_hot, the shaper's quiescent at 120 uA and the bias at 50 uA.
     - The sizing report (``make sizing``, sweep rest) gives the CSA's
       current at the five corners: 576.7 uA at ss_hot and 751.6 uA at
       ff_hot, 1.303 times. Not met: the cut to 75% is not built yet, so
       the CSA is over its 0.45 mA. Not built yet: active_current, which
       waits for the bias and the shaper.
   * - 27
     - The CSA has no cap_cmim in its feedback, and its two arrays are
       identical, so its response is one smooth compression rather than three
       regions.
     - the channel's content; stretch: mid_slope, low_slope
     - A cap_cmim array in the feedback, sized with the arrays' overlap inside
       the sensitivity window, and the second array switching at a distinct
       level.
     - ``signoff run signoff/frontend.toml`` prints mid_slope (60.0 to 83.0 mV/pC) and low_slope (9.85 to
       12.5 mV/pC) on the schematic at the five corners, with no limit. Not
       built yet: the cap_cmim in the feedback, the second array's own level,
       and the C_rest split in the sizing report.
   * - 28
     - With the array units at rfmode 1 the CSA falls 80 to 98 mV further at
       1 to 16 pC, short of the plan's 130 mV at ss_hot.
     - csa_rails, in the real circuit
     - Unit length and count of each array, a second knee nearer the
       baseline, or more inverted capacitance, chosen from a sweep with the
       rerun at each point.
     - ``make nqs`` reruns 969 fC to 16 pC at tt and ss_hot with the units at
       rfmode 1, and checks/nqs_gate.tcl holds it to the open row
       unbuilt:study-nqs. The figures are in row 5. Not met: 98.6 mV from
       VSS at ss_hot. Not built yet: the sweep of the arrays with the rerun at
       each point.
   * - 29
     - The fold source and the sink are mirrors of large ratio fed from IBF,
       and copy their reference's noise that many times, about 1950 e- of
       ENC at ss_hot and 25 ns in a .noise run of kit devices.
     - binding: enc_25ns
     - An RC of about 1 MOhm on the fold and sink gates, shorted by a switch
       during POR and the start-up window, and a line of its own in the noise
       budget for the reference chains.
     - Not built yet: the RC on the fold and sink gates, a .noise run of the
       CSA in its sizing report, and enc_25ns.
   * - 30
     - A cut of the current and a Cfb of fewer units lower the 16 pC floor,
       so at rfmode 1 it lands near 92 mV at ss_hot, while the quasi-static
       run that signoff judges passes.
     - csa_rails, in the real circuit
     - The rfmode 1 level held to 100 mV itself (target 130 mV), a Cfb of
       about 0.1 pF beside the arrays, and the low-gain array with shorter
       units.
     - ``make nqs`` holds the rfmode 1 level to 130 mV at tt and ss_hot
       (row 28). Not built yet: the rerun at the five corners, the Cfb and
       the shorter units.
   * - 31
     - An amplifier noise of 350 e- needs about 3.8 nV/rtHz, which a kit lv
       PMOS pair reaches only at about 300 uA of tail, so the channel would
       draw about 1.06 mA at ff_hot.
     - binding: enc_25ns or active_current
     - About 100 uA of tail, budgeted at its simulated noise, and a Cd of
       about 2.5 pF.
     - Not built yet: the shaper, its sizing report and the noise bench.
   * - 32
     - One array's turn-on spans about 0.3 V of output, so two distinct knees
       conflict with the 97 fC sensitivity and with csa_rails.
     - binding: sensitivity, csa_rails; stretch: mid_slope, low_slope
     - The separation sized first in the knee sweep at ss_hot and ff_hot, one
       array at a time, with the 97 fC sensitivity and the rfmode 1 floor
       judged together.
     - The sizing report's knee sweep (``make sizing``, sweep knee) moves
       V_BL for both arrays together at ss_hot and ff_hot, with the
       sensitivity at 45 and 97 fC. Not built yet: one array at a time, and
       the rfmode 1 floor in the same sweep.

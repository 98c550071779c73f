# CSA start-up

The start-up run must bring the CSA within 1% of its operating point within 2 us of POR rising, with the integrator's capacitor and the array wells starting at VSS. The CSA now does this at every corner in 0.60 to 1.21 us (figures below). The start-up gain is a symmetric OTA of its own on the integrator's output, which presets vc during the reset by reading the current that IN lacks across a resistor in the POR path, and which is let go cleanly when the window ends. This note describes that design and then what we learned from the earlier one, which met the limit only at ff_cold and ff_hot.

## The start-up OTA

| Part | Instances | What it does |
|---|---|---|
| POR resistor | Xpor_sense (24 rppd segments of W 0.5 um and L 40 um, about 0.5 MOhm) | in series with the POR gate, so that the current through the reset shows up as a voltage |
| start-up OTA | Xstartup_pair, Xstartup_load_a and _b, Xstartup_flip, Xstartup_cascode_ref and Xstartup_cascode | an NMOS pair of W 4 um and L 0.5 um (four fingers a side), PMOS diodes and mirrors of W 20 um and L 1 um, and a stacked-diode NMOS flip of W 20 um and L 0.3 um, the same topology as the integrator |
| tail | Xstartup_tap (64 um of W at L 1 um, gate on IBF), Xstartup_switch | 70 to 123 uA during the reset (sizing report, sweep startup) |
| release | Xstartup_gate, Xstartup_sense, Xtarget_hand, Xwell_mid and Xwell_low on hand | output, both inputs and the wells let go together when the window falls through a plain inverter's threshold |
| tail cut | Xlate_inverter, Xlate_delay, Xlate_cap | the tail switch opens after late falls (a low-threshold inverter), through Xlate_delay (the POR resistor's set) and a 0.6 pF MIM, about 0.3 us |
| target | Xtarget_reset, Xtarget_window | IN during a reset, V_BL in the window |

During a reset the OTA compares the CSA with IN. With the POR resistor in the reset path, that difference is the resistor's value times the current that IN lacks, so a millivolt of vc error (gm_s of 4 to 11 uS) gives millivolts at the OTA's input rather than the tens of microvolts that a closed gate alone gives. The loop closes fast enough that vc reached its working level within 0.3 to 0.7 us of POR falling at every corner in scratch runs with the nodes probed. In the window the OTA's target is V_BL, and it corrects what the move of the CSA from IN to V_BL leaves on vc. Both are symmetric OTAs whose pair drains sit on PMOS diodes, so their balances lie close together, and the slow loop has little to take up after the release. The operating point with the window held high shows it (scratch runs at this commit).

| CSA minus V_BL (mV) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| integrator alone | -1.9 | -3.3 | -0.2 | -0.5 | -8.4 |
| start-up OTA held on | -3.7 | -1.6 | 0.5 | -4.6 | -7.6 |

The largest difference, 4.1 mV at ff_cold, is inside the 7.8 mV band there.

The release follows a fixed order. hand lets go of the output, the two inputs and the wells at once, and only later does the tail stop. Cutting the tail with the output still connected moved vc by 1.3 mV at tt (a scratch run), which is 24 mV at the CSA, and with the inputs still connected the pair's gate charge kicked the CSA. The tail is cut through an RC because the tap's gate is IBF. A tap that drops out of saturation at once pulls charge from IBF, and every fold mirror with it, which dipped the CSA by 8.6 mV for 10 ns at ff_cold in a scratch run, enough to move the settling time from 1.2 to 1.84 us. Once the tail has faded, the OTA's gates and tail are left to its switches' leakage. A park that tied them to VSS through an inverter on the tail's RC was tried and taken out again. At ff_cold it switched from 2.00 to 2.02 us, on top of the 97 fC charge, where it dipped the CSA by about 8 mV and raised that reading from 0.825 to 0.878 mV/fC (the start-up run of `make sizing` on the netlist of commit 8bf46a0, and a rerun of its ff_cold deck with the nodes probed).

The fast path has no start-up gain. With a start-up pair of about 40 times gm_f on it until the window's high threshold, the same design settled in 17.5, 22.0, 22.0, 1.83 and 15.8 us (tt, ss_hot, ss_cold, ff_cold, ff_hot, a scratch run). That pair holds the CSA at V_BL, so the OTA sees only the pair's current divided by its gm, and its pull on vc drops to gm_ib gm_s / gm_fb. It also leaked at ff_hot when off, which left the fast path's T at 0.27 us there. Without it T is 0.93 us at ff_hot (sizing report, sweep servo).

The integrator is the symmetric OTA of the earlier alternatives (NMOS pair, PMOS loads of W 1.1 um and L 2 um, a flip cascoded by a stacked diode), with its flip at L 2 um instead of 20 um. At L 20 um the flip's gates, charged away from their level during the reset, come back at a nanoamp, and after the release they pulled vc down by about 1 mV over 10 us, so that the CSA drifted 5 to 15 mV at every corner (scratch runs).

The start-up run (`make startup`) on the netlist of commit 59a89fd, as sizing/csa.md gives it (section Start-up run):

| Corner | POR: settling (us) | POR: 97 fC (mV/fC) | POR: 16 pC rails (mV) | RST: settling (us) | RST: 97 fC (mV/fC) | RST: 16 pC rails (mV) |
|---|---|---|---|---|---|---|
| tt | 0.675 | 0.810 | 231.4 | 0.144 | 0.810 | 231.4 |
| ss_hot | 0.601 | 0.782 | 175.0 | 0.110 | 0.782 | 175.0 |
| ss_cold | 0.860 | 0.763 | 222.9 | 0.590 | 0.763 | 222.7 |
| ff_cold | 1.207 | 0.825 | 303.6 | 0.531 | 0.826 | 303.8 |
| ff_hot | 0.737 | 0.815 | 245.8 | 0.254 | 0.815 | 246.0 |

The settling time is from POR rising or from RST falling after 100 us of RST.

## The earlier design

The rest of this note is what we found on the earlier CSA, which had a five-transistor start-up pair on vc, a fast path's start-up pair and a lossy integrator. Its three alternatives were kept as patches with their runner in study/startup up to commit 4a5fdfc, where `make startup-study` still runs them.

### Why it is hard

The slow path's push source turns a change of vc into current with gm_s of 4 to 11 uS, while the fast path holds the CSA with gm_f of about 0.47 uS. An error of vc therefore reaches the CSA about 18 times larger at tt. The 1% band is 6.3 to 7.9 mV, so vc must end within about 0.4 mV of its working level, which is 8 fC on the integrator's 19.9 pF. Every start-up element that touches vc must leave less than that behind. It also has to hand over to an integrator whose own time constant is 20 to 50 us, so whatever it leaves is not taken up within the run.

### Findings

These come from scratch simulations of the CSA's netlist and of single kit devices, made while drawing the alternatives, not from project runs. The table of alternatives comes from `make startup-study` at commit db29926.

| Finding | Figure |
|---|---|
| On main the integrator's pair device A runs in its linear region at ss_hot, with vc 0.671 V and its source at 0.609 V, so VDS is 61 mV and gds/gm is 0.23. The integrator is lossy, and the operating point sits 25.3 mV above V_BL at ss_hot (2.1 to 6.5 mV elsewhere). | operating point of build/frontend/frontend.spice at the five corners |
| The balance point of that integrator moves with its tail current, so any start-up gain through its tail leaves the CSA elsewhere once it fades. | at ss_hot, 25.3 mV above V_BL with no extra tail current, 6.3 mV with 100 nA, -1.6 mV with 1 uA and -12.4 mV with 5 uA (tt: 6.5, 0.5, -3.8 and -9.6 mV) |
| The kit's lv NMOS has a large output conductance in weak inversion at every length. From VDS 0.2 V to 1.0 V its current rises by 13 to 90% at L of 1, 4 and 20 um, where an lv PMOS of L 4 um changes by 0.5 to 7%. A nA-level mirror therefore needs PMOS devices or matched drain voltages. | single devices at tt |
| An integrator built as a symmetric OTA (NMOS pair, PMOS loads, an NMOS flip cascoded by a stacked diode, W 1.1 um and L 20 um) keeps its balance within about 1 mV from no extra tail current up to about 1.5 uA at the five corners. At 2 to 3 uA the stacked flip runs out of headroom at ss_hot, where vc is 0.67 V. | operating points with an extra tail current |
| A start-up pair that stays on vc after it has faded leaks into vc at the hot corners. With the symmetric integrator it still moves the operating point 17.5 mV above V_BL at ss_hot, and a switch that releases it brings every corner under 1.1 mV. | variants symmetric and isolated |
| A separate pair's balance differs from the integrator's. The small coarse pair of three_stage balances 8 to 12 mV under V_BL, so any stage that follows must move the CSA by that much. | operating point with the coarse pair held on |
| The integrator's capacitor alone sets how fast a precise stage can correct vc. With 1.4 uA of extra tail current and the best zero resistor that we found, a 10 mV error of vci takes 1.0 to 1.6 us to settle to 3 mV with 22 to 44 segments of zero resistor, and larger resistors leave a slow tail, although a charge at IN settles to 1 mV in 0.5 to 0.7 us. | a kick of vci at tt, ss_cold and ff_cold |
| Fading the extra tail current of a shared integrator moves vc by about 20 mV at tt, because its two current paths have different node capacitances (we estimate about 25 fC of charge). | variant with a faded shared integrator |
| The servo can only take charge out of IN at the base current (0.1 uA at ff_cold), so any dip of the CSA under V_BL during start-up is slow to undo. | |

### Alternatives

Each patch applies to a copy of frontend/csa.spice and the parameter sets. `make startup-study` builds every cell that a patch adds or changes into its own folder, writes the copy's netlist and runs the start-up run's POR scenario on it (about 10 minutes on eight cores). Its report was study/startup/startup.md.

| Variant | What changes |
|---|---|
| symmetric | the integrator becomes the symmetric OTA above, nothing else |
| isolated | symmetric, plus a switch that releases the start-up pair from vc, and the wells released at the same time, on a low-threshold inverter of the window |
| three_stage | a small coarse pair on a tap of a 90-segment zero resistor during the reset and the first window, a copy of the symmetric integrator at 1.4 uA on vc until a third window ends, and the integrator itself, with three RC windows and a resistive POR gate |

Settling time in us from POR rising, from that report (22.0 is the whole window).

| Variant | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| main | 22.0 | 14.0 | 9.59 | 1.55 | 1.64 |
| symmetric | 20.4 | 12.6 | 22.0 | 1.52 | 1.62 |
| isolated | 3.14 | 3.27 | 22.0 | 22.0 | 1.49 |
| three_stage | 22.0 | 20.4 | no operating point | 22.0 | 7.27 |

isolated is the best at tt and ss_hot. At ss_cold the CSA falls by about 60 mV when the fast path's start-up pair is cut, while the integrator's start-up pair is already fading, and does not come back within the window. At ff_cold it drifts 12 to 18 mV above its reference after the wells are released. We did not find the cause of that drift. three_stage has no operating point at ss_cold in the reference run.

Two more changes to isolated were tried in scratch runs and not kept. Timing the start-up pair's fade and release from a second window that starts when fast falls still left vci 7 mV high at tt, because the pair's 32 um2 gates kick V_BL by about 17 mV as its tail fades and the pair follows the kick. With a small start-up pair (W 2 um, L 0.5 um) on that window, ff_hot settled in 1.75 us, and at the other corners vc was left 2 to 3.6 mV above its working level when the pair was released, so the CSA drifted 20 mV away over a few microseconds.

### Where its loop lost its time

A later set of scratch runs looked at the loop itself rather than at what it leaves behind. They ran the start-up run's POR scenario on hand-edited copies of the netlist of main and of isolated at commit 2ee167e, so they are not project runs, and none of the edits was kept.

During POR the integrator's start-up pair compares the CSA with IN across the closed reset gates. The only error that it sees is the gates' on-resistance times the current that IN lacks, and with gm_s of 4 to 11 uS and a gate of a few kilohms a millivolt of vc gives it some tens of microvolts. The pair therefore moves vc only while the error is large, and the preset is far from done when POR falls. On main, vc stood 0.14 to 0.27 V under its working level at 0.5 us at every corner (0.657 of 0.872 V at tt, 0.495 of 0.671 V at ss_cold).

In the window the fast path's start-up pair holds the CSA at V_BL, so the integrator's start-up pair sees only that pair's current divided by its gm. The pull on vc is then gm_ib gm_s / gm_fb, under half of the pair's own gm, and on main vc closed its last 0.14 V at tt with a time constant that grew from 0.5 to 1.1 us. With the fast path's start-up pair taken out of isolated, vc reached its working level within 0.3 mV by 1.2 us at tt and within 4.6 mV by 1.5 us at ss_cold, against 0.558 of 0.671 V at ss_cold with it. Without that pair the loop rang at ff_cold and vc was left 8 mV high.

The start-up pair is a five-transistor OTA whose output sits at vc while its diode sits one VSG under VDD, and at ff_hot VDD minus vc is only 0.21 V. Its balance therefore differs from the integrator's, which the operating point with the window held high shows.

| CSA minus V_BL (mV) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| symmetric integrator alone | -0.4 | -0.9 | -0.1 | -0.2 | -0.8 |
| start-up pair held on | -9.1 | -7.7 | -6.1 | -8.7 | -21.0 |

Whatever state that pair hands over, the CSA moves by the difference once it is released, at the speed of the normal loop. A symmetric start-up OTA in its place (the same NMOS pair, a PMOS diode on each side and a PMOS mirror to vc, all W 10 um and L 1 um, and a stacked-diode NMOS flip of W 10 um and L 0.3 um) held the CSA within 0.1 mV of its reference and vc within 0.2 mV from 1.2 us on at tt. Fed from the start-up tap (about ten times IBF) its flip ran out of headroom at ss_hot, where it stood at 0.90 V with VDD at 1.08 V and the CSA went to 0.97 V. With four and eight times the widths and fed at twice IBF, it slewed too slowly during POR (vc at 0.34 V at 0.5 us at tt) and then overshot to 1.12 V, because the CSA turns only after vc has passed its level.

Two more effects matter at the hand-over. Cutting the start-up tail together with its output gate moved vc by 1.3 mV at tt, and a stage released while it still carries current steps vc by its current times the zero resistor. The fading 32 um2 gates kick V_BL by 8 mV at tt, and a pair of L 0.5 um (a quarter of the gate) cut the kick to 2.7 mV but left the CSA 12 mV under its reference at 2 us and 37 mV over it at 10 us.

### What we tried next

The start-up element must end with vc right to 0.4 mV and must be released without leaving charge on it. The runs above pointed to three changes together, and the start-up OTA above is the result. The reset should sense a resistor instead of a gate, for example an rppd of about 0.5 to 1 MOhm in series with a gate closed only during POR, so that the preset sees gm_s times that resistor (2 to 10) and is done when POR falls. The start-up stage should be a symmetric OTA whose balance matches the integrator's, sized for 20 to 40 uA with a flip that fits under 0.67 V, and its output and target should be released together while its tail is still on. The fast path's start-up pair should end early in the window, so that the integrator's start-up stage does the last part against the normal fast path. Raising vc at ss_hot (a wider push source or less degeneration) would give the flip more headroom, at the cost of tau_i, which already misses 10 T at most corners.

One scratch run tried the first two changes together on isolated, with an ideal 500 kOhm resistor in series with the POR gate, the symmetric start-up OTA above with PMOS devices of W 40 um and a flip of W 80 um, fed from the start-up tap, its output and target released when late falls, and the fast path's start-up pair left off. vc then settled to the OTA's own balance within 0.3 to 0.7 us of POR falling at every corner, and the run came closest so far.

| Corner | Settling (us) | CSA minus reference at 1.5 us (mV) | at 10 us (mV) |
|---|---|---|---|
| tt | 2.14 | -5.7 | -0.3 |
| ss_hot | 2.41 | -1.6 | -6.2 |
| ss_cold | 22.0 | 1.1 | -9.9 |
| ff_cold | 1.86 | -7.0 | 3.5 |
| ff_hot | 12.8 | -15.2 | -8.8 |

At ff_hot the start-up tap gives about ten times IBF, and the OTA's PMOS mirror has only 0.22 V under VDD, so the OTA balances 15 mV low. With PMOS devices of W 80 um, ff_hot settled in 1.99 us and the other corners did not change. At ss_cold the CSA sits 1.1 mV from its reference at the release and then drifts 14 mV away over 20 us together with the released wells, which we have not explained. The release at late also comes too close to 2 us at tt and ss_hot. Releasing at a plain inverter's threshold on the window instead (about 1.7 us at tt) left every corner drifting after the release, 5 to 15 mV under its reference at 22 us, with vc falling by about 1 mV over 8 us at tt while the CSA sat under V_BL. We have not found what pulls vc down. The integrator's own flip, whose gates hold several hundred femtofarads at a nanoamp, is the first suspect. A design built on this would need the tail sized against the corners' IBF, the wider PMOS loads, an earlier release that leaves no drift, and the fast path's start-up pair put back for the first part of the window, checked against this loop.

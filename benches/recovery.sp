* PAMPA channel: recovery bench, the CSA back at its baseline after 16 pC

.param vnw=0.9
.param ibf_hot=30u ibr_hot=4u ibs_hot=48n ibi_hot=2n

* supplies and controls
VDD vdd 0 {vdd}
Vrst rst 0 0
Vpor por 0 0
Vnw vnw 0 {vnw}

* bias currents, T/R law of the beta multiplier
Bibf vdd ibf I = ibf_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibr vdd ibr I = ibr_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibs vdd ibs I = ibs_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibi vdd ibi I = ibi_hot*(temper+273.15)/358.15*286/rsh_rppd

* detector and 16 pC. The edges are 250 ps, because with 100 ps some large charges stop the
* transient at Q1 at the hot corners (timestep too small).
Cdet in 0 5p
Iin 0 in PULSE(0 16m 10n 250p 250p 750p 1)

* shaper input until the shaper exists
Cload csa 0 1.5p

Xdut in csa vdd 0 rst por vnw ibf ibr ibs ibi frontend

* the operating point does not always converge at ff_hot from the default start
.nodeset v(in)=0.72 v(csa)=0.72

* Q1's transient at the pulse edge stops with "timestep too small" at some charge and hot corner
* under the trapezoidal rule or the default tolerances; gear with these got through every run.
* With the default gmin of 1e-12 S the operating point at ss_cold has no solution: at -40 C the
* servo's tail and hold currents are too small beside gmin.
.options method=gear abstol=1e-13 chgtol=1e-16 gmin=1e-15

.control
set noinit
set numdgt = 6
save v(csa) v(vdd)

let start = 10n
let stop = 60u
let window_us = (stop - start) / 1u
* A swing under 1 mV counts as none, because its 1% band is numerical noise and the output
* would read as back at once.
let flat = 1m

* Limits of a working CSA. A run outside them reads as the whole window, because an output that
* sits at a rail can come back into its own 1% band early and pass.
* V_BL is 0.63 V at its lowest corner (ss_cold), and 0.4 V leaves a wide gap under that.
let baseline_floor = 0.4
* V_BL can rise to two PMOS saturation voltages under VDD (about 0.25 V). Within 0.15 V of VDD the
* PMOS mirror and cascode above the output have left saturation.
let baseline_headroom = 0.15
* In normal operation the output stays at least 0.12 V above VSS (the rail margin is 0.1 V), so a
* lowest level under 0.05 V means the swing has run into VSS.
let lowest_floor = 0.05

* Steps are capped at 20 ns, which keeps a run near a minute. At tt a 5 ns cap took three times as
* long and moved the overshoot by 0.03%; the pulse edges stay fine because they are breakpoints.
tran 20n $&stop 0 20n
let reached = 0
strcmp plotless $curplot const
if $plotless ne 0
  let reached = vecmax(time)
end

* A transient that stops early leaves no waveform, so it reads as the whole window with no swing.
if reached lt stop - 1p
  let recovery_us = window_us
  let overshoot_mv = 0
  let swing_mv = 0
  print recovery_us
  print overshoot_mv
  print swing_mv
  let reached_us = reached / 1u
  echo transient stopped at $&reached_us us
  * ngspice fails a run whose last analysis stopped early, so one more runs after it
  op
else
  * baseline at the last point before the pulse, swing to the lowest point
  let points = length(time)
  let now = time[0, points - 2]
  let later = time[1, points - 1]
  let last = (now le start) * (later gt start)
  let baseline = mean(v(csa)[0, points - 2] * last) * (points - 1)
  let supply = mean(v(vdd)[0, points - 2] * last) * (points - 1)
  let lowest = vecmin(v(csa))
  let swing = baseline - lowest

  * working state
  let working = 1
  if baseline lt baseline_floor
    let working = 0
    echo not working: baseline $&baseline V is under $&baseline_floor V
  end
  let baseline_ceiling = supply - baseline_headroom
  if baseline gt baseline_ceiling
    let working = 0
    echo not working: baseline $&baseline V is over $&baseline_ceiling V at $&baseline_headroom V under VDD
  end
  if lowest lt lowest_floor
    let working = 0
    echo not working: lowest level $&lowest V is under $&lowest_floor V
  end

  * overshoot from the first instant at the lowest point on
  let bottom = v(csa) le lowest
  let bottom_at = vecmin(time * bottom + stop * (1 - bottom))
  let after = time ge bottom_at
  let overshoot_mv = vecmax((v(csa) - baseline) * after - 1e3 * (1 - after)) / 1m

  * last return into the 1% band after the pulse, interpolated
  let excess = abs(v(csa) - baseline) - 0.01 * swing
  let outside = excess[0, points - 2]
  let inside = excess[1, points - 1]
  let cross = (outside gt 0) * (inside le 0) * (later gt start)
  let at = now + (later - now) * outside / (cross * (outside - inside) + 1 - cross)
  let back = vecmax(cross * at)
  * An output still outside the band at the end, with no swing or out of its working state,
  * reads as the whole window rather than as the last time it passed through the band.
  let recovery_us = window_us
  if (working gt 0) and (swing ge flat) and (excess[points - 1] le 0) and (back gt start)
    let recovery_us = (back - start) / 1u
  end

  let swing_mv = swing / 1m
  print recovery_us
  print overshoot_mv
  print swing_mv
  echo baseline $&baseline V  lowest $&lowest V
end
.endc

.end

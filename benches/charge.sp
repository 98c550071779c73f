* PAMPA channel: charge bench, 45 fC to 16 pC into the CSA at 10 ns shaping

.param tau=10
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

* detector and charge, the amplitude set per charge below. The edges are 250 ps, because with
* 100 ps some large charges stop the transient at Q1 at the hot corners (timestep too small).
Cdet in 0 5p
Iin 0 in PULSE(0 0 10n 250p 250p 750p 1)

* shaping code as a thermometer from {tau}; nothing takes it until the shaper exists
Vshape1 shape1 0 {tau > 10 ? vdd : 0}
Vshape2 shape2 0 {tau > 15 ? vdd : 0}
Vshape3 shape3 0 {tau > 25 ? vdd : 0}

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
set wr_singlescale
set wr_vecnames
save v(csa) v(vdd) v(xdut.xcsa.fold) v(xdut.xcsa.copy) v(shape1)

compose charges values 45f 66f 97f 142f 209f 307f 450f 661f 969f 1.42p 2.09p 3.07p 4.50p 6.61p 9.70p 14.2p 16p

let start = 10n
let stop = 170n
let window_ns = stop / 1n
* A rise under 1 mV between neighbouring charges counts as flat, because the lowest level of a
* clipped output moves by numerical noise alone.
let flat = 1m
let count = length(charges)
let positions = vector(count)
let steps = 0 * positions
let lowest = 1e3
let vce_max_v = -1e3
let stopped = -1

* Until the shaper exists only the 10 ns code feeds any row, so the other codes run no
* transient and print nothing.
op
if v(shape1) gt 0.5
  let count = 0
end
destroy all

let index = 0
while index lt count
  * by masks rather than indices, because a list of one charge is a scalar
  let here = positions eq index
  let charge = vecmax(charges * here)
  let amplitude = charge / 1n
  alter @iin[pulse] = [ 0 $&amplitude 10n 250p 250p 750p 1 ]
  tran 0.1n $&stop 0 0.25n
  let reached = 0
  strcmp plotless $curplot const
  if $plotless ne 0
    let reached = vecmax(time)
  end

  * A transient that stops early writes no waveform and counts as a dead charge: no step, no
  * rail margin and the window as its rise time.
  if reached lt stop - 1p
    let stopped = index
    let step = 0
    let lowest = 0
    if charge le 100f
      let sens_mv_per_fc = 0
      print sens_mv_per_fc
    end
    let rise_ns = window_ns
    print rise_ns
    let charge_fc = charge / 1f
    let reached_ns = reached / 1n
    echo charge $&index: $&charge_fc fC  transient stopped at $&reached_ns ns
  else
    * waveform for the reruns, csa_0.txt for the first charge
    wrdata csa_{$&index}.txt v(csa)

    * baseline at the last point before the pulse, step to the lowest point
    let points = length(time)
    let now = time[0, points - 2]
    let later = time[1, points - 1]
    let last = (now le start) * (later gt start)
    let baseline = mean(v(csa)[0, points - 2] * last) * (points - 1)
    let step = baseline - vecmin(v(csa))
    let steps = steps + here * step

    * rail margin and collector voltages over every transient
    if vecmin(v(csa)) lt lowest
      let lowest = vecmin(v(csa))
    end
    if vecmin(v(vdd) - v(csa)) lt lowest
      let lowest = vecmin(v(vdd) - v(csa))
    end
    if vecmax(v(xdut.xcsa.fold)) gt vce_max_v
      let vce_max_v = vecmax(v(xdut.xcsa.fold))
    end
    if vecmax(v(csa)) gt vce_max_v
      let vce_max_v = vecmax(v(csa))
    end
    if vecmax(v(xdut.xcsa.copy)) gt vce_max_v
      let vce_max_v = vecmax(v(xdut.xcsa.copy))
    end

    if charge le 100f
      let sens_mv_per_fc = step / charge * 1e-12
      print sens_mv_per_fc
    end

    * first falling crossings of 10% and 90% after the pulse starts, interpolated
    let above = v(csa)[0, points - 2] - baseline + 0.1 * step
    let below = v(csa)[1, points - 1] - baseline + 0.1 * step
    let cross = (above gt 0) * (below le 0) * (later gt start)
    let at = now + (later - now) * above / (cross * (above - below) + 1 - cross)
    let t10 = vecmin(cross * at + (1 - cross))
    let above = v(csa)[0, points - 2] - baseline + 0.9 * step
    let below = v(csa)[1, points - 1] - baseline + 0.9 * step
    let cross = (above gt 0) * (below le 0) * (later gt start)
    let at = now + (later - now) * above / (cross * (above - below) + 1 - cross)
    let t90 = vecmin(cross * at + (1 - cross))
    * A step that never reaches 90% prints the window length, so a dead or reversed CSA fails
    * its row instead of voiding the run.
    let rise_ns = window_ns
    if (step gt flat) and (t90 lt stop)
      let rise_ns = (t90 - t10) / 1n
    end
    print rise_ns

    let charge_fc = charge / 1f
    let step_mv = step / 1m
    echo charge $&index: $&charge_fc fC  baseline $&baseline V  step $&step_mv mV
  end
  destroy all
  let index = index + 1
end

* ngspice fails a run whose last analysis stopped early, so one more runs after it
if stopped eq count - 1
  op
end

if count gt 0
  * neighbouring steps that do not rise
  let csa_nonrising = 0
  let index = 1
  while index lt count
    if steps[index] - steps[index - 1] le flat
      let csa_nonrising = csa_nonrising + 1
    end
    let index = index + 1
  end
  print csa_nonrising

  let csa_margin_mv = lowest / 1m
  print csa_margin_mv
  print vce_max_v

  * compression slopes, from the steps at the charges that bound each region
  let at_450f = abs(charges - 450f) lt 1f
  let at_1p42 = abs(charges - 1.42p) lt 1f
  let at_6p61 = abs(charges - 6.61p) lt 1f
  let at_16p = abs(charges - 16p) lt 1f
  if (mean(at_450f) gt 0) and (mean(at_1p42) gt 0)
    let mid_slope_mv_per_pc = mean(steps * at_1p42 - steps * at_450f) * count / 1m / 0.97
    print mid_slope_mv_per_pc
  end
  if (mean(at_6p61) gt 0) and (mean(at_16p) gt 0)
    let low_slope_mv_per_pc = mean(steps * at_16p - steps * at_6p61) * count / 1m / 9.39
    print low_slope_mv_per_pc
  end
end
.endc

.end

* PAMPA channel: leakage bench, 97 fC with and without 1 uA of detector leakage into IN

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

* detector, leakage with the signal's sign, and 97 fC in 1 ns
Cdet in 0 5p
Ileak 0 in DC 0
Iin 0 in PULSE(0 97u 10n 250p 250p 750p 1)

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
* With 1 uA into IN the push-pull's sink carries it, and the operating point at ff_hot only
* converges when it starts with the integrator high. A nodeset on the sink's gate as well put
* ff_cold into a second solution that reads 0.03 mV/fC.
.nodeset v(xdut.xcsa.vc)=0.95

.control
set noinit
set numdgt = 6
save v(csa)

let charge = 97f
let start = 10n
let stop = 170n
let steps = 0 * vector(2)
let baselines = 0 * vector(2)
compose leaks values 0 1u
let stopped = -1

let index = 0
while index lt 2
  let leak = leaks[index]
  alter @ileak[dc] = $&leak
  tran 0.1n $&stop 0 0.25n
  let reached = 0
  strcmp plotless $curplot const
  if $plotless ne 0
    let reached = vecmax(time)
  end

  * a transient that stops early keeps no step and no baseline
  if reached lt stop - 1p
    let stopped = index
    let reached_ns = reached / 1n
    echo leakage $&leak A: transient stopped at $&reached_ns ns
  else
    * baseline at the last point before the pulse, step to the lowest point
    let points = length(time)
    let last = (time[0, points - 2] le start) * (time[1, points - 1] gt start)
    let baselines[index] = mean(v(csa)[0, points - 2] * last) * (points - 1)
    let steps[index] = baselines[index] - vecmin(v(csa))
  end
  destroy all
  let index = index + 1
end

* ngspice fails a run whose last analysis stopped early, so one more runs after it
if stopped eq 1
  op
end

let sens_bare_mv_per_fc = steps[0] / charge * 1e-12
let sens_mv_per_fc = steps[1] / charge * 1e-12
let baseline_v = baselines[0]
let baseline_leak_v = baselines[1]
print sens_bare_mv_per_fc
print sens_mv_per_fc
print baseline_v
print baseline_leak_v
.endc

.end

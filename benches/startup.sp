* PAMPA channel: start-up run, the CSA released by POR or RST with its integrator and wells at VSS

* scenario (0 reference, 1 POR, 2 RST), charge and stop come from .param lines that
* checks/startup.tcl writes after the title line
.param vnw=0.9
.param ibf_hot=30u ibr_hot=4u ibs_hot=48n ibi_hot=2n
.param event={scenario == 2 ? 100u : 0}
.param por_level={scenario == 1 ? vdd : 0}
.param rst_level={scenario == 2 ? vdd : 0}
.csparam scenario={scenario}
.csparam stop={stop}

* supplies and controls; POR is high at the operating point, RST falls at 100 us
VDD vdd 0 {vdd}
Vpor por 0 PWL(0 {por_level} 500n {por_level} 505n 0)
Vrst rst 0 PWL(0 {rst_level} 100u {rst_level} 100.005u 0)
Vnw vnw 0 {vnw}

* bias currents, T/R law of the beta multiplier
Bibf vdd ibf I = ibf_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibr vdd ibr I = ibr_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibs vdd ibs I = ibs_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibi vdd ibi I = ibi_hot*(temper+273.15)/358.15*286/rsh_rppd

* detector, and the charge 2 us after the event
Cdet in 0 5p
Iin 0 in PULSE(0 {charge / 1n} {event + 2u} 250p 250p 750p 1)

* shaper input until the shaper exists
Cload csa 0 1.5p

Xdut in csa vdd 0 rst por vnw ibf ibr ibs ibi frontend

* working state for the reference; the operating point does not always converge at ff_hot
* from the default start
.nodeset v(in)=0.72 v(csa)=0.72

* The transient starts with the integrator's capacitor and the arrays' wells at VSS and the
* rest at its operating point. The reference's op takes no .ic.
.ic v(xdut.xcsa.vc)=0 v(xdut.xcsa.vci)=0 v(xdut.xcsa.well_mid)=0 v(xdut.xcsa.well_low)=0

* as in the charge bench: gear with these tolerances gets Q1 through the pulse edge, and the
* lower gmin lets the operating point at ss_cold converge
.options method=gear abstol=1e-13 chgtol=1e-16 gmin=1e-15

.control
set noinit
set wr_singlescale
set wr_vecnames
option numdgt=7

* reference: POR and RST low, from the nodesets
if scenario eq 0
  op
  let reference_v = v(csa)
  print reference_v
else
  save v(csa) v(vdd)
  tran 1n $&stop 0 10n
  wrdata startup.txt v(csa) v(vdd)
end
.endc

.end

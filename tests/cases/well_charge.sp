* PAMPA channel: charge bench stand-in for the well-junction check
.param tau=10
.param vnw=1.0
.param ibf_hot=20u ibr_hot=4u ibs_hot=30n ibi_hot=1n
.param charge=45f

Xdut in csa vdd 0 rst por vnw ibf ibr ibs ibi frontend
VDD vdd 0 {vdd}
Vrst rst 0 0
Vpor por 0 0
Vnw vnw 0 {vnw}
Bibf vdd ibf I = ibf_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibr vdd ibr I = ibr_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibs vdd ibs I = ibs_hot*(temper+273.15)/358.15*286/rsh_rppd
Bibi vdd ibi I = ibi_hot*(temper+273.15)/358.15*286/rsh_rppd

* detector, load and the charge as a 1 ns pulse
Cdet in 0 5p
Cload csa 0 1.5p
Iq 0 in pulse(0 {charge/1n} 10n 20p 20p 0.98n 1)

.control
compose charges values 45f 66f 97f 142f 209f 307f 450f 661f 969f 1.42p 2.09p 3.07p 4.50p 6.61p 9.70p 14.2p 16p
let index = 0
while index < length(charges)
  let present = charges[index]
  alterparam charge = $&present
  reset
  tran 20p 160n
  meas tran baseline find v(csa) at=9.9n
  meas tran lowest min v(csa) from=10n to=160n
  let low10 = baseline - 0.1 * (baseline - lowest)
  let low90 = baseline - 0.9 * (baseline - lowest)
  meas tran t10 when v(csa)=$&low10 fall=1
  meas tran t90 when v(csa)=$&low90 fall=1
  let rise_ns = (t90 - t10) * 1e9
  print rise_ns
  let index = index + 1
end
.endc
.end

* DDGA common-mode step response

* Supply, signal reference and the return of vret
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vmvcm cm vcm_pin 0
Vret2 vret_mid 0 {vdd/2}
Rret vret vret_mid 1k

* Bias currents from vdd, every IB at {ib}
Iiba vdd iba {ib}
Iibb vdd ibb {ib}
Iibc vdd ibc {ib}
Iibd vdd ibd {ib}
Iibcm vdd ibcm 40u

* Inputs on vcm, a floating resistor of gm R = 1 between zp and zn, o returned to vcm
Vp1 p1 cm 0
Vn1 n1 cm 0
Vp2 p2 cm 0
Vn2 n2 cm 0
Rz zp zn {ib < 10u ? 10.57k : (ib < 40u ? 4k : 1.74k)}
Vmo o cm 0

* Equal current steps into both z pins, 1 % of IB each, at 50 ns
Istep_p 0 zp pulse(0 {ib/100} 50n 1n 1n 10u 20u)
Istep_n 0 zn pulse(0 {ib/100} 50n 1n 1n 10u 20u)

* Loads
Czp zp 0 0.2p
Czn zn 0 0.2p
Cw w 0 1p
Co o cm 1p

Xdut vdd 0 vcm_pin vret p1 n1 p2 n2 zp zn o w iba ibb ibc ibd ibcm ddga

.control
* Step and settle; the loop crosses over at tens of MHz, so 0.2 ns steps resolve its peak
tran 0.2n 400n 0 0.2n
let error = (v(zp) + v(zn)) / 2 - v(cm)
meas tran before avg error from=20n to=49n
meas tran peak max error from=50n to=400n
meas tran final avg error from=300n to=400n
let rise = final - before
let overshoot = (peak - final) / rise * 100
let step_mv = rise * 1e3
echo cm_step_mv = $&step_mv
echo cm_overshoot_pct = $&overshoot
.endc
.end

* DDGA common-mode error of z+ and z-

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

* Differential input on p1 and n1, p2 and n2 on vcm
Vdiff diff 0 0
Ep1 p1 cm diff 0 0.5
En1 n1 cm diff 0 -0.5
Vp2 p2 cm 0
Vn2 n2 cm 0

* Floating resistor between zp and zn with gm R of 1 at each IB, so that the differential mode
* stays near 100 mV at the largest input and the common mode has no other path. The values are
* 1 / gm of one cell at tt from the sizing (grismo.ddga.operating.loop_resistor).
Rz zp zn {ib < 10u ? 10.57k : (ib < 40u ? 4k : 1.74k)}
Vmo o cm 0

* Loads
Czp zp 0 0.2p
Czn zn 0 0.2p
Cw w 0 1p
Co o cm 1p

Xdut vdd 0 vcm_pin vret p1 n1 p2 n2 zp zn o w iba ibb ibc ibd ibcm ddga

.control
* Three input points: -100, 0 and +100 mV
dc vdiff -100m 100m 100m
let error = (v(zp) + v(zn)) / 2 - v(cm)
let magnitude = abs(error)
let swing = abs(v(zp) - v(zn))
let worst = vecmax(magnitude) * 1e3
let widest = vecmax(swing)

* Signed error of largest magnitude
let largest = magnitude eq vecmax(magnitude)
let signed = vecmax(largest * error * 1e3) + vecmin(largest * error * 1e3)
let at_zero = error[1] * 1e3

echo cm_error_mv = $&worst
echo cm_error_signed_mv = $&signed
echo cm_error_zero_mv = $&at_zero
echo z_swing_v = $&widest

* Fail the run when the differential mode leaves 0.3 V, since the error is then not the loop's
if widest > 0.3
  echo cm: abs(v(zp) - v(zn)) reached $&widest V, past 0.3 V
  let void_run = no_such_vector
end
.endc
.end

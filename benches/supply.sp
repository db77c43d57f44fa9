* DDGA supply current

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

* Inputs on vcm, z pins joined by a floating resistor of gm R = 1 at 20 uA, o returned to vcm
Vp1 p1 cm 0
Vn1 n1 cm 0
Vp2 p2 cm 0
Vn2 n2 cm 0
Rz zp zn 4k
Vmo o cm 0

* Loads
Czp zp 0 0.2p
Czn zn 0 0.2p
Cw w 0 1p
Co o cm 1p

Xdut vdd 0 vcm_pin vret p1 n1 p2 n2 zp zn o w iba ibb ibc ibd ibcm ddga

.control
op

* Current drawn from vdd, the bias sources included
let idd = -i(vdd) * 1e6
echo idd_ua = $&idd
.endc
.end

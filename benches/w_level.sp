* DDGA level of w at vz = 0

* Supply, signal reference and the return of vret
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vmvcm cm vcm_pin 0
Vret2 vret_mid 0 {vdd/2}
Rret vret vret_mid 1k

* Bias currents from vdd at IBA = IBB = 80 uA and IBC = IBD = 5 uA; the control block reverses them
Iiba vdd iba 80u
Iibb vdd ibb 80u
Iibc vdd ibc 5u
Iibd vdd ibd 5u
Iibcm vdd ibcm 40u

* Inputs on vcm, zp held at vcm, o returned to vcm
Vzp zp cm 0
Vmo o cm 0

* Loads
Czn zn 0 0.2p
Cw w 0 1p
Co o cm 1p

Xdut vdd 0 vcm_pin vret cm cm cm cm zp zn o w iba ibb ibc ibd ibcm ddga

.control
* One instance takes both settings in turn, so that a sample is one draw of mismatch.
* The first level is kept in a variable, since the second operating point starts a new plot.
echo w level: IBA = IBB = 80 uA, IBC = IBD = 5 uA
op
let offset_ab = abs(v(w) - v(cm)) * 1e3
echo w_offset_ab_mv = $&offset_ab
set offset_ab_value = $&offset_ab

* The reverse setting
echo w level: IBA = IBB = 5 uA, IBC = IBD = 80 uA
alter iiba dc = 5u
alter iibb dc = 5u
alter iibc dc = 80u
alter iibd dc = 80u
op
let offset_cd = abs(v(w) - v(cm)) * 1e3
echo w_offset_cd_mv = $&offset_cd

* Judge the larger of the two settings, one value a sample
let offset_worst = max($offset_ab_value, offset_cd)
echo w_offset_mv = $&offset_worst
.endc
.end

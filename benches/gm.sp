* DDGA gm of cell A and its flatness

* Supply, signal reference and the return of vret
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vmvcm cm vcm_pin 0
Vret2 vret_mid 0 {vdd/2}
Rret vret vret_mid 1k

* Bias currents from vdd; the control block sets IBA and IBB
Iiba vdd iba 5u
Iibb vdd ibb 5u
Iibc vdd ibc 20u
Iibd vdd ibd 20u
Iibcm vdd ibcm 40u

* Differential input on p1 and n1, p2 and n2 on vcm
Vdiff diff 0 0
Ep1 p1 cm diff 0 0.5
En1 n1 cm diff 0 -0.5
Vp2 p2 cm 0
Vn2 n2 cm 0

* zp and zn joined by a 0 V meter, so that the CMFB still sets their common mode; o returned to vcm
Vmz zp zn 0
Vmo o cm 0

* Loads
Czp zp 0 0.2p
Czn zn 0 0.2p
Cw w 0 1p
Co o cm 1p

Xdut vdd 0 vcm_pin vret p1 n1 p2 n2 zp zn o w iba ibb ibc ibd ibcm ddga

.control
* Loosen the tolerances
* reltol and vntol are the loosest decades that keep gm within 0.1 % and flatness within 0.1 percentage
* points of a run at reltol=1e-7, abstol=1e-15 and vntol=1e-10, at the five corners with no failed gmin
* step. At tt, reltol=2e-2 or vntol=1e-2 fails gmin stepping. abstol binds nothing here, and stays at a
* twentieth of the smallest current difference that the bench reads (195 nA).
option reltol=1e-2 abstol=1e-8 vntol=1e-3

* gm = i(meter) / (vp1 - vn1) at IBA = IBB = 5 uA, from +/- 1 mV about balance
echo gm: IBA = IBB = 5 uA
dc vdiff -1m 1m 1m
let gm_low = (i(vmz)[2] - i(vmz)[0]) / 2m
let cmfb_low = v(xdut.cmfb)[1]
let gm_low_us = gm_low * 1e6
echo gm_5_us = $&gm_low_us
echo cmfb_5_v = $&cmfb_low

* Keep gm at 5 uA in a variable, since the next sweep starts a new plot
set gm_low_value = $&gm_low

* The same at 80 uA
echo gm: IBA = IBB = 80 uA
alter iiba dc = 80u
alter iibb dc = 80u
dc vdiff -1m 1m 1m
let gm_high = (i(vmz)[2] - i(vmz)[0]) / 2m
let cmfb_high = v(xdut.cmfb)[1]
let gm_high_us = gm_high * 1e6
let ratio = gm_high / $gm_low_value
echo gm_80_us = $&gm_high_us
echo cmfb_80_v = $&cmfb_high
echo tuning_ratio = $&ratio

* Slope over -50 to +50 mV at 20 uA, against its value at balance
* The first point of a sweep converges further than the rest, which tilts a slope taken across it,
* so the sweep starts two steps early and ends two steps late, and only -50 to +50 mV is judged. The
* bounds of the search lie 1 mV outside, so that rounding of the swept value can't drop an end point.
* A 2.5 mV step keeps flatness within 0.001 percentage points of a 0.1 mV step.
echo gm: IBA = IBB = 20 uA, sweeping vd from -55 to +55 mV
alter iiba dc = 20u
alter iibb dc = 20u
dc vdiff -55m 55m 2.5m
let slope = deriv(i(vmz))
meas dc g0 find slope at=0
let deviation = abs(slope / g0 - 1) * 100
meas dc flatness max deviation from=-51m to=51m

let g0_us = g0 * 1e6
echo gm_20_us = $&g0_us
echo flatness_pct = $&flatness
.endc
.end

* Current mirror output error

* One mirror of each size: 20 uA a reference unit, output held at the input's voltage
Vdd vdd 0 {vdd}

Iin_s vdd in_s 40u
Eout_s hold_s 0 in_s 0 1
Vout_s hold_s out_s 0
Xs in_s out_s 0 0 mirror_n_s

Iin_m vdd in_m 40u
Eout_m hold_m 0 in_m 0 1
Vout_m hold_m out_m 0
Xm in_m out_m 0 0 mirror_n_m

Iin_l vdd in_l 40u
Eout_l hold_l 0 in_l 0 1
Vout_l hold_l out_l 0
Xl in_l out_l 0 0 mirror_n_l

.control
op

* Error against the nominal ratios 1, 2 and 4, in percent
let error_s = (i(vout_s) / 40u - 1) * 100
let error_m = (i(vout_m) / 80u - 1) * 100
let error_l = (i(vout_l) / 160u - 1) * 100

* Absolute error, one line a size
let absolute_s = abs(error_s)
let absolute_m = abs(error_m)
let absolute_l = abs(error_l)
echo error_pct = $&absolute_s
echo error_pct = $&absolute_m
echo error_pct = $&absolute_l

* Error with its sign, for the mismatch samples
echo error_s_pct = $&error_s
echo error_m_pct = $&error_m
echo error_l_pct = $&error_l

* Gate voltage of the small mirror at 5 and at 80 uA a unit
dc iin_s 10u 160u 150u
let low = v(in_s)[0]
let high = v(in_s)[1]
echo vgs_low_v = $&low
echo vgs_high_v = $&high

* gm / ID of a unit at 20 uA, from a 2 % step of the reference current
dc iin_s 39.6u 40.4u 0.8u
let gm_id = 0.02 / (v(in_s)[1] - v(in_s)[0])
echo gm_id = $&gm_id
.endc
.end

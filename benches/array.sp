* MOS array group spread

* One array of each size: group A diode-connected at 20 uA a unit, the other drains held at its voltage
Vdd vdd 0 {vdd}

Iref_s ga_s 0 80u
Eb_s hold_b_s 0 ga_s 0 1
Vb_s hold_b_s db_s 0
Xs ga_s vdd ga_s db_s vdd mosarray_p_s

Iref_m ga_m 0 80u
Eb_m hold_b_m 0 ga_m 0 1
Ec_m hold_c_m 0 ga_m 0 1
Ed_m hold_d_m 0 ga_m 0 1
Vb_m hold_b_m db_m 0
Vc_m hold_c_m dc_m 0
Vd_m hold_d_m dd_m 0
Xm ga_m vdd ga_m db_m dc_m dd_m vdd mosarray_p_m

Iref_l ga_l 0 160u
Eb_l hold_b_l 0 ga_l 0 1
Ec_l hold_c_l 0 ga_l 0 1
Ed_l hold_d_l 0 ga_l 0 1
Vb_l hold_b_l db_l 0
Vc_l hold_c_l dc_l 0
Vd_l hold_d_l dd_l 0
Xl ga_l vdd ga_l db_l dc_l dd_l vdd mosarray_p_l

.control
op

* Group currents out of the drains; group A carries the reference
let a_s = 80u
let b_s = -i(vb_s)
let mean_s = (a_s + b_s) / 2
let spread_s = max(abs(a_s - mean_s), abs(b_s - mean_s)) / mean_s * 100

let a_m = 80u
let b_m = -i(vb_m)
let c_m = -i(vc_m)
let d_m = -i(vd_m)
let mean_m = (a_m + b_m + c_m + d_m) / 4
let spread_m = max(max(abs(a_m - mean_m), abs(b_m - mean_m)), max(abs(c_m - mean_m), abs(d_m - mean_m))) / mean_m * 100

let a_l = 160u
let b_l = -i(vb_l)
let c_l = -i(vc_l)
let d_l = -i(vd_l)
let mean_l = (a_l + b_l + c_l + d_l) / 4
let spread_l = max(max(abs(a_l - mean_l), abs(b_l - mean_l)), max(abs(c_l - mean_l), abs(d_l - mean_l))) / mean_l * 100

* Largest deviation from the group mean, one line a size
echo spread_pct = $&spread_s
echo spread_pct = $&spread_m
echo spread_pct = $&spread_l

* Group B against the mean with its sign, for the mismatch samples
let signed_s = (b_s / mean_s - 1) * 100
let signed_m = (b_m / mean_m - 1) * 100
let signed_l = (b_l / mean_l - 1) * 100
echo spread_s_pct = $&signed_s
echo spread_m_pct = $&signed_m
echo spread_l_pct = $&signed_l

* Source-gate voltage of the units at 20 uA
let vsg = v(vdd) - v(ga_s)
echo vsg_v = $&vsg

* gm / ID of a unit at 20 uA, from a 2 % step of the reference current
dc iref_s 79.2u 80.8u 1.6u
let gm_id = 0.02 / (v(ga_s)[0] - v(ga_s)[1])
echo gm_id = $&gm_id
.endc
.end

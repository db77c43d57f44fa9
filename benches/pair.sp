* Differential pair systematic input offset

* Supplies and differential input
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vdiff diff 0 0

* One pair of each size: drains held at vdd/2, tail 20 uA from the bench
Vda_s da_s 0 {vdd/2}
Vdb_s db_s 0 {vdd/2}
Ega_s ga_s cm diff 0 0.5
Egb_s gb_s cm diff 0 -0.5
Itail_s s_s 0 20u
Xs da_s db_s ga_s gb_s s_s 0 diffpair_n_s

Vda_m da_m 0 {vdd/2}
Vdb_m db_m 0 {vdd/2}
Ega_m ga_m cm diff 0 0.5
Egb_m gb_m cm diff 0 -0.5
Itail_m s_m 0 20u
Xm da_m db_m ga_m gb_m s_m 0 diffpair_n_m

Vda_l da_l 0 {vdd/2}
Vdb_l db_l 0 {vdd/2}
Ega_l ga_l cm diff 0 0.5
Egb_l gb_l cm diff 0 -0.5
Itail_l s_l 0 20u
Xl da_l db_l ga_l gb_l s_l 0 diffpair_n_l

.control
* Sweep the differential input over +/-60 mV in 10 uV steps
dc vdiff -60m 60m 10u

* Find where the drain currents are equal, one figure a size
let error_s = i(vda_s) - i(vdb_s)
let error_m = i(vda_m) - i(vdb_m)
let error_l = i(vda_l) - i(vdb_l)
meas dc crossing_s when error_s=0
meas dc crossing_m when error_m=0
meas dc crossing_l when error_l=0

* Systematic offset, absolute, in uV
let offset_s = abs(crossing_s) * 1e6
let offset_m = abs(crossing_m) * 1e6
let offset_l = abs(crossing_l) * 1e6
echo offset_uv = $&offset_s
echo offset_uv = $&offset_m
echo offset_uv = $&offset_l

* Offset with its sign, in mV, for the mismatch samples
let signed_s = crossing_s * 1e3
let signed_m = crossing_m * 1e3
let signed_l = crossing_l * 1e3
echo offset_s_mv = $&signed_s
echo offset_m_mv = $&signed_m
echo offset_l_mv = $&signed_l
.endc
.end

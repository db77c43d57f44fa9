* DDGA beta, its bias dependence and the level of w

* Supply, signal reference and the return of vret of each instance
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vret2 vret_mid 0 {vdd/2}

* beta: IBC and IBD at the setting for 1.5, zp driven, o returned to vcm through a 0 V meter
* IBC / IBD = 2.035 is the sizing's ratio for beta = 1.5 at tt (make sizing).
Iiba_b vdd iba_b 20u
Iibb_b vdd ibb_b 20u
Iibc_b vdd ibc_b 40.7u
Iibd_b vdd ibd_b 20u
Iibcm_b vdd ibcm_b 40u
Vmvcm_b cm vcm_b 0
Rret_b vret_b vret_mid 1k
Vzp_b zp_b cm dc 0 ac 1
Vmo_b o_b cm 0
Czn_b zn_b 0 0.2p
Cw_b w_b 0 1p
Co_b o_b cm 1p
Xbeta vdd 0 vcm_b vret_b cm cm cm cm zp_b zn_b o_b w_b iba_b ibb_b ibc_b ibd_b ibcm_b ddga

* beta_ab_bias: the same setting with IBA = IBB at 5 and at 80 uA, driven through p1, with one
* floating resistor between zp and zn, and beta read as vw over the measured vz
Iiba_l vdd iba_l 5u
Iibb_l vdd ibb_l 5u
Iibc_l vdd ibc_l 40.7u
Iibd_l vdd ibd_l 20u
Iibcm_l vdd ibcm_l 40u
Vmvcm_l cm vcm_l 0
Rret_l vret_l vret_mid 1k
Vp1_l p1_l cm dc 0 ac 1m
Rz_l zp_l zn_l 4k
Vmo_l o_l cm 0
Czp_l zp_l 0 0.2p
Czn_l zn_l 0 0.2p
Cw_l w_l 0 1p
Co_l o_l cm 1p
Xab_low vdd 0 vcm_l vret_l p1_l cm cm cm zp_l zn_l o_l w_l iba_l ibb_l ibc_l ibd_l ibcm_l ddga

Iiba_h vdd iba_h 80u
Iibb_h vdd ibb_h 80u
Iibc_h vdd ibc_h 40.7u
Iibd_h vdd ibd_h 20u
Iibcm_h vdd ibcm_h 40u
Vmvcm_h cm vcm_h 0
Rret_h vret_h vret_mid 1k
Vp1_h p1_h cm dc 0 ac 1m
Rz_h zp_h zn_h 4k
Vmo_h o_h cm 0
Czp_h zp_h 0 0.2p
Czn_h zn_h 0 0.2p
Cw_h w_h 0 1p
Co_h o_h cm 1p
Xab_high vdd 0 vcm_h vret_h p1_h cm cm cm zp_h zn_h o_h w_h iba_h ibb_h ibc_h ibd_h ibcm_h ddga

* w_offset: vz = 0 with IBA = IBB = 80 uA and IBC = IBD = 5 uA, and the reverse
Iiba_u vdd iba_u 80u
Iibb_u vdd ibb_u 80u
Iibc_u vdd ibc_u 5u
Iibd_u vdd ibd_u 5u
Iibcm_u vdd ibcm_u 40u
Vmvcm_u cm vcm_u 0
Rret_u vret_u vret_mid 1k
Vzp_u zp_u cm 0
Vmo_u o_u cm 0
Czn_u zn_u 0 0.2p
Cw_u w_u 0 1p
Co_u o_u cm 1p
Xw_ab vdd 0 vcm_u vret_u cm cm cm cm zp_u zn_u o_u w_u iba_u ibb_u ibc_u ibd_u ibcm_u ddga

Iiba_r vdd iba_r 5u
Iibb_r vdd ibb_r 5u
Iibc_r vdd ibc_r 80u
Iibd_r vdd ibd_r 80u
Iibcm_r vdd ibcm_r 40u
Vmvcm_r cm vcm_r 0
Rret_r vret_r vret_mid 1k
Vzp_r zp_r cm 0
Vmo_r o_r cm 0
Czn_r zn_r 0 0.2p
Cw_r w_r 0 1p
Co_r o_r cm 1p
Xw_cd vdd 0 vcm_r vret_r cm cm cm cm zp_r zn_r o_r w_r iba_r ibb_r ibc_r ibd_r ibcm_r ddga

.control
* Operating point: the level of w at vz = 0, and the currents at the vcm pins
op
let offset_ab = abs(v(w_u) - v(cm)) * 1e3
let offset_cd = abs(v(w_r) - v(cm)) * 1e3
let offset_worst = max(offset_ab, offset_cd)
let vcm_current_na = abs(i(vmvcm_b)) * 1e9
echo w_offset_ab_mv = $&offset_ab
echo w_offset_cd_mv = $&offset_cd
echo vcm_pin_na = $&vcm_current_na

* Judge the larger of the two settings, one value a sample
echo w_offset_mv = $&offset_worst

* One AC run for beta, its phase, its -3 dB frequency and the ab rows
ac dec 20 1k 1g
let ratio = v(w_b) / v(zp_b)
let gain = mag(ratio)
let phase = cph(ratio) * 180 / pi
meas ac gain_100k find gain at=100k
meas ac gain_1k find gain at=1k
meas ac phase_100k find phase at=100k
let edge = gain_100k / sqrt(2)
meas ac edge_hz when gain=edge fall=1
let f3db_mhz = edge_hz / 1e6

* Current into o against gm of cell C times vz, both at 100 kHz
let o_current = -i(vmo_b)
let o_ratio = real(o_current / v(zp_b))
meas ac o_ratio_100k find o_ratio at=100k

* beta with IBA = IBB at 5 and at 80 uA, over the measured vz
let ratio_low = (v(w_l) - v(cm)) / (v(zp_l) - v(cm))
let ratio_high = (v(w_h) - v(cm)) / (v(zp_h) - v(cm))
let vz_low = mag(v(zp_l) - v(cm)) * 1e3
let vz_high = mag(v(zp_h) - v(cm)) * 1e3
let gain_low = mag(ratio_low)
let gain_high = mag(ratio_high)
meas ac ab_low find gain_low at=100k
meas ac ab_high find gain_high at=100k
meas ac vz_low_100k find vz_low at=100k
meas ac vz_high_100k find vz_high at=100k

* Figures
let o_gm_us = o_ratio_100k * 1e6
echo beta = $&gain_100k
echo beta_1k = $&gain_1k
echo phase_deg = $&phase_100k
echo f3db_mhz = $&f3db_mhz
echo o_gm_us = $&o_gm_us
echo beta_ab_bias = $&ab_low
echo beta_ab_bias = $&ab_high
echo vz_ab_5_mv = $&vz_low_100k
echo vz_ab_80_mv = $&vz_high_100k
.endc
.end

* DDGA beta at two bias currents of cells A and B

* Supply, signal reference and the return of vret of each instance
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vret2 vret_mid 0 {vdd/2}

* IBC and IBD at the setting for 1.5 with IBA = IBB at 5 and at 80 uA, driven through p1, with one
* floating resistor between zp and zn, and beta read as vw over the measured vz. The deck holds two
* instances, since no row of it has samples.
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

.control
* One AC run for both settings
ac dec 20 1k 1g

* beta over the measured vz at 100 kHz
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
echo beta_ab_bias = $&ab_low
echo beta_ab_bias = $&ab_high
echo vz_ab_5_mv = $&vz_low_100k
echo vz_ab_80_mv = $&vz_high_100k
.endc
.end

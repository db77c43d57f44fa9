* DDGA beta and its bandwidth

* Supply, signal reference and the return of vret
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

.control
* Operating point: the current at the vcm pin
op
let vcm_current_na = abs(i(vmvcm_b)) * 1e9
echo vcm_pin_na = $&vcm_current_na

* One AC run for beta, its phase and its -3 dB frequency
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

* Figures
let o_gm_us = o_ratio_100k * 1e6
echo beta = $&gain_100k
echo beta_1k = $&gain_1k
echo phase_deg = $&phase_100k
echo f3db_mhz = $&f3db_mhz
echo o_gm_us = $&o_gm_us
.endc
.end

* Two DDGA instances in one deck, as the beta bench held its w_offset settings

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vret2 vret_mid 0 {vdd/2}

Iiba_u vdd iba_u 80u
Iibb_u vdd ibb_u 80u
Iibc_u vdd ibc_u 5u
Iibd_u vdd ibd_u 5u
Iibcm_u vdd ibcm_u 40u
Rret_u vret_u vret_mid 1k
Xw_ab vdd 0 cm vret_u cm cm cm cm cm zn_u o_u w_u iba_u ibb_u ibc_u ibd_u ibcm_u ddga

Iiba_r vdd iba_r 5u
Iibb_r vdd ibb_r 5u
Iibc_r vdd ibc_r 80u
Iibd_r vdd ibd_r 80u
Iibcm_r vdd ibcm_r 40u
Rret_r vret_r vret_mid 1k
xw_cd vdd 0 cm vret_r cm cm cm cm cm zn_r o_r w_r
+ iba_r ibb_r ibc_r ibd_r ibcm_r DDGA

.control
op
let offset_ab = abs(v(w_u) - v(cm)) * 1e3
let offset_cd = abs(v(w_r) - v(cm)) * 1e3
let offset_worst = max(offset_ab, offset_cd)
echo w_offset_mv = $&offset_worst
.endc
.end

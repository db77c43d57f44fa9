* One DDGA instance in a wrapper, and the wrapper placed twice

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

.subckt setting vdd cm w ibc
Iiba vdd iba 20u
Iibb vdd ibb 20u
Iibd vdd ibd 20u
Iibcm vdd ibcm 40u
Rret vret cm 1k
Xdut vdd 0 cm vret cm cm cm cm cm zn o w iba ibb ibc ibd ibcm ddga
.ends setting

Iibc_a vdd ibc_a 5u
Iibc_b vdd ibc_b 80u
Xlow vdd cm w_low ibc_a setting
Xhigh vdd cm w_high ibc_b setting

.control
op
let level = abs(v(w_low) - v(cm)) * 1e3
echo w_offset_mv = $&level
.endc
.end

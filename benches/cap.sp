* MIM capacitor array ratio

* One array of each size: the shared bottom plate on ground, driven at 1 MHz, and each group's top plates
* held at VDD / 2, where the biquad's common mode puts them, by a source that carries the group's current
Vbottom_s bottom_s 0 dc 0 ac 1
Va_s top_a_s 0 {vdd / 2}
Vb_s top_b_s 0 {vdd / 2}
Xs top_a_s top_b_s bottom_s capmim_s

Vbottom_m bottom_m 0 dc 0 ac 1
Va_m top_a_m 0 {vdd / 2}
Vb_m top_b_m 0 {vdd / 2}
Xm top_a_m top_b_m bottom_m capmim_m

Vbottom_l bottom_l 0 dc 0 ac 1
Va_l top_a_l 0 {vdd / 2}
Vb_l top_b_l 0 {vdd / 2}
Xl top_a_l top_b_l bottom_l capmim_l

.control
ac lin 1 1meg 1meg

* Group capacitances from the currents, C = |I| / (2 pi f V)
let omega = 2 * pi * 1e6
let a_s = mag(i(va_s)) / omega
let b_s = mag(i(vb_s)) / omega
let a_m = mag(i(va_m)) / omega
let b_m = mag(i(vb_m)) / omega
let a_l = mag(i(va_l)) / omega
let b_l = mag(i(vb_l)) / omega

* Absolute ratio error, one line a size
let error_s = abs(a_s / b_s - 1) * 100
let error_m = abs(a_m / b_m - 1) * 100
let error_l = abs(a_l / b_l - 1) * 100
echo ratio_error_pct = $&error_s
echo ratio_error_pct = $&error_m
echo ratio_error_pct = $&error_l

* Group capacitances in fF, for the datasheet
let a_s_ff = a_s * 1e15
let b_s_ff = b_s * 1e15
let a_m_ff = a_m * 1e15
let b_m_ff = b_m * 1e15
let a_l_ff = a_l * 1e15
let b_l_ff = b_l * 1e15
echo group_a_s_ff = $&a_s_ff
echo group_b_s_ff = $&b_s_ff
echo group_a_m_ff = $&a_m_ff
echo group_b_m_ff = $&b_m_ff
echo group_a_l_ff = $&a_l_ff
echo group_b_l_ff = $&b_l_ff
.endc
.end

* One DDGA instance, its pins on a continued line, beside a kit device with parameters

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Iiba vdd iba 20u
Iibb vdd ibb 20u
Iibc vdd ibc 20u
Iibd vdd ibd 20u
Iibcm vdd ibcm 40u
Rret vret cm 1k
Xdiode gates gates vdd vdd sg13_hv_pmos w=12u l=0.8u ng=3
* Xcommented vdd 0 cm vret cm cm cm cm cm zn o w iba ibb ibc ibd ibcm ddga
Xdut vdd 0 cm vret cm cm cm cm cm zn o w
+ iba ibb ibc ibd ibcm ddga

.control
op
let level = abs(v(w) - v(cm)) * 1e3
echo w_offset_mv = $&level
.endc
.end

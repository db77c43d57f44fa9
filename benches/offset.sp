* FCS cell A input offset

* Supply and signal reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* Bias current from vdd, and both steering gates on a diode of the CMFB amplifier's cmref kind
Iib vdd ib 20u
Xcmref gates gates vdd vdd sg13_hv_pmos w=12u l=0.8u ng=3
Icmref gates 0 50u

* Differential input about vcm, both outputs held at vcm by 0 V meters
Vdiff diff 0 0
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5
Vmp outp cm 0
Vmn outn cm 0

Xa inp inn outp outn ib gates gates cm vdd 0 fcs_a

.control
* Sweep the input and find where both outputs carry the same current
dc vdiff -40m 40m 0.1m
let difference = i(vmp) - i(vmn)
meas dc crossing when difference=0
let a_offset = crossing * 1e3
echo a_offset_mv = $&a_offset
.endc
.end

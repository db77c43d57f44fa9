* Differential pair gm flatness

* Supplies and differential input
Vcm cm 0 {vdd/2}
Vdiff diff 0 0

* Small pair, drains held at vdd/2, tail 20 uA from the bench
Vda da 0 {vdd/2}
Vdb db 0 {vdd/2}
Ega ga cm diff 0 0.5
Egb gb cm diff 0 -0.5
Itail s 0 20u
Xdut da db ga gb s 0 diffpair_n_s

.control
* Tighten the tolerances
* The slope is a numerical derivative of current steps of about 14 nA. With the
* default tolerances its noise reaches about 0.02 % of g0.
option reltol=1e-7 abstol=1e-15 vntol=1e-10

* Sweep the differential input
echo pair_gm: sweeping vd from -50 to +50 mV
dc vdiff -50m 50m 0.1m

* Operating point at balance
let total = -(i(vda) + i(vdb))
let gate_source = v(cm) - v(s)
meas dc tail find total at=0
meas dc vgs_v find gate_source at=0

* Differential current and its slope
* The sweep scale is vdiff, which equals v(ga) - v(gb) through the two sources.
let vd = v(ga) - v(gb)
let current = i(vdb) - i(vda)
let slope = deriv(current)
meas dc g0 find slope at=0

* Ratio i / vd
* Subtract the current at balance first. The extracted pair has an offset of a
* few uV, and i / vd would otherwise deviate by a few percent next to vd = 0.
* Set the ratio to its limit g0 at vd = 0, where i / vd is 0 / 0.
meas dc balance_current find current at=0
let balance = abs(vd) lt 1u
let ratio = (1 - balance) * (current - balance_current) / (vd + balance) + balance * g0

* Largest deviations from g0
let ratio_dev = abs(ratio / g0 - 1) * 100
let slope_dev = abs(slope / g0 - 1) * 100
let ratio_dev_pct = vecmax(ratio_dev)
let slope_dev_pct = vecmax(slope_dev)
let slope_over_ratio = slope_dev_pct / ratio_dev_pct

* Figures
* Print the overdrive as 2 ID / gm of one finger group, which is tail / g0.
let g0_us = g0 * 1e6
let overdrive_mv = tail / g0 * 1e3
echo g0_us = $&g0_us
echo overdrive_mv = $&overdrive_mv
echo ratio_dev_pct = $&ratio_dev_pct
echo slope_dev_pct = $&slope_dev_pct
echo slope_over_ratio = $&slope_over_ratio
.endc
.end

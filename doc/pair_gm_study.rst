Slope and ratio gm of the small pair
====================================

This study tests case 15 of the design review on a block that exists
now. The case says that for a differential pair the current i is close to
g (vd - a vd^3). The ratio i / vd then deviates from its value at balance by
a vd^2, while the slope di/dvd deviates by 3 a vd^2. A flatness figure taken
from the ratio would therefore hide about two thirds of the deviation. The
row concerned is ``gm_flatness`` of the DDGA specification, a stretch row with
a limit of 10 % over a swing of -50 to +50 mV.

This is a study on the bare pair ``diffpair_n_s``, not on the FCS cell. The
DDGA and its ``gm`` bench are not built yet, so the figures below say nothing
about the A cell's own flatness. They show only how the two ways of reading gm
compare on a real pair of the kit's thick-oxide devices.

The bench
---------

``benches/pair_gm.sp`` drives one ``diffpair_n_s`` (sg13_hv_nmos, two plus two
fingers of W = 2 um and L = 0.5 um, bulk at ground). The drains are held at
vdd/2 by 0 V-referenced sources, the gate common mode is vdd/2, and an ideal
source in the bench draws a 20 uA tail. This is the same setting as the
``pair`` bench. The differential input vd = v(ga) - v(gb) is swept from -50 to
+50 mV in 0.1 mV steps, and i is the drain current of side a less that of
side b.

The slope is taken with ngspice's ``deriv()``, and g0 is the slope at vd = 0.
The ratio is formed from i less its value at balance. This keeps the
extracted pair's offset of about 2 uV out of the figure, which would otherwise
make i / vd deviate by up to 2 % next to vd = 0. Before this step was added,
the extracted run at ss_hot reported its largest ratio deviation, 2.04 %, at
vd = -0.1 mV. At vd = 0 itself the ratio is set to its limit g0.

.. list-table::
   :header-rows: 1
   :widths: 10 30

   * - Figure
     - Meaning
   * - ``ratio_dev_pct``
     - Largest \|(i / vd) / g0 - 1\| x 100 over 0 < \|vd\| <= 50 mV
   * - ``slope_dev_pct``
     - Largest \|(di/dvd) / g0 - 1\| x 100 over the same range
   * - ``slope_over_ratio``
     - ``slope_dev_pct`` / ``ratio_dev_pct``
   * - ``g0_us``
     - Slope at vd = 0, the gm of one finger group
   * - ``overdrive_mv``
     - Tail current / g0, which is 2 ID / gm of one finger group
   * - ``vgs_v``
     - Gate-source voltage at vd = 0

The deck tightens the simulator tolerances, because the slope is a numerical
derivative of current steps of about 14 nA.

Running it
----------

The bench is part of ``signoff/primitives.toml``, and the stretch row
``pair_gm_slope`` prints ``slope_dev_pct`` at every corner on the extracted
netlist in each sign-off run. You run the schematic and the extracted netlist
at one corner with::

   signoff sim signoff/primitives.toml pair_gm --corner tt --schematic
   signoff sim signoff/primitives.toml pair_gm --corner tt

The figures below were made with these commands at tt, ss_hot and ff_cold,
before the entry was added to the configuration, on the layout of commit
0f0d8d4.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 14

   * - Corner
     - Netlist
     - ``ratio_dev_pct``
     - ``slope_dev_pct``
     - ``slope_over_ratio``
   * - tt
     - schematic
     - 2.026
     - 6.078
     - 3.000
   * - tt
     - extracted
     - 2.020
     - 6.060
     - 3.000
   * - ss_hot
     - schematic
     - 1.155
     - 3.474
     - 3.008
   * - ss_hot
     - extracted
     - 1.152
     - 3.466
     - 3.008
   * - ff_cold
     - schematic
     - 3.327
     - 9.990
     - 3.002
   * - ff_cold
     - extracted
     - 3.315
     - 9.953
     - 3.003

In every run gm is largest at vd = 0, and the largest deviations lie at the
ends of the swing. The extracted netlist differs from the schematic by less
than 0.4 % of each figure.

Calculation from the square law
-------------------------------

A square-law pair with tail current Iss and device factor beta gives

.. math::

   i = \frac{\beta}{2}\, v_d \sqrt{\frac{4 I_{ss}}{\beta} - v_d^2},
   \qquad g_{m0} = \sqrt{\beta I_{ss}} = \frac{I_{ss}}{V_{ov}} .

Expanding the root gives i = gm0 vd (1 - a vd^2) with a = beta / (8 Iss),
which is 1 / (8 Vov^2). The ratio then falls by a vd^2 and the slope by
3 a vd^2. The exact forms at vd = 50 mV put the quotient slightly above 3, at
3.01 to 3.05 for the overdrives below. In weak inversion the pair follows
i = Iss tanh(vd / (2 n UT)) with 2 n UT = Iss / gm0. There tanh(x) / x falls
by x^2 / 3 and the slope sech^2(x) by x^2, so the quotient is again 3 for small
x. At 50 mV its exact value is 2.86 to 2.95.

The overdrive was taken two ways from the operating point at vd = 0. The first
is Iss / g0 as the bench prints it. The second is VGS - VT of one device,
printed as ``@n.xdut.xma1.nsg13_hv_nmos[vgt]`` by a separate ngspice run of the
schematic deck with an operating point added. The extracted netlist renumbers
the devices, so the bench itself cannot print it in both runs. The sum of the
two devices' gm on side a matched g0 at each corner.

.. list-table:: Predicted and simulated deviations at vd = 50 mV, schematic
   :header-rows: 1
   :widths: 8 8 9 9 14 14 12 12

   * - Corner
     - g0 (uS)
     - Iss / g0 (mV)
     - VGS - VT (mV)
     - Square law with Iss / g0, ratio and slope (%)
     - Square law with VGS - VT, ratio and slope (%)
     - tanh with Iss / g0, ratio and slope (%)
     - Simulated, ratio and slope (%)
   * - tt
     - 135.3
     - 147.8
     - 102.4
     - 1.44 and 4.34
     - 3.03 and 9.18
     - 3.65 and 10.6
     - 2.03 and 6.08
   * - ss_hot
     - 101.4
     - 197.2
     - 130.7
     - 0.81 and 2.43
     - 1.85 and 5.57
     - 2.09 and 6.17
     - 1.15 and 3.47
   * - ff_cold
     - 174.6
     - 114.6
     - 81.4
     - 2.41 and 7.29
     - 4.83 and 14.7
     - 5.90 and 16.9
     - 3.33 and 9.99

The simulated quotient of 3.000 to 3.008 lies within 0.3 % of the cubic law's
3, between the exact square-law values above 3 and the exact tanh values below
it. This fits a pair in moderate inversion. The size of the deviation lies
between the two square-law estimates. It is about 1.4 times the estimate with
Iss / g0 and 0.6 to 0.7 times the estimate with VGS - VT at each corner. The
simulated cubic coefficient a is 4.6 /V^2 at ss_hot, 8.1 /V^2 at tt and
13.3 /V^2 at ff_cold, and it grows as the overdrive shrinks.

Conclusion
----------

The claim held on the bare pair at all three corners and on both netlists,
since the slope deviated three times as far as the ratio and a flatness figure
from i / vd would report a third of the deviation. At ff_cold the slope fell by
9.99 % over the swing while the ratio showed 3.3 %, so a ``gm_flatness`` row
read from the ratio would hide a pair that sits at its 10 % limit.

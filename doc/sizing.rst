Sizing of the FCS cell and the common-mode loop
===============================================

The sizing code picks the devices of the floating current source (FCS) cell
and of the CMFB sense amplifier from tables of the kit's thick-oxide devices,
and shows at every corner, crossing and IB whether the binding rows of the
DDGA specification can be met. Its figures are estimates from single-device
tables. No netlist of the DDGA, no layout and no extraction exists yet, so the
benches of the specification have not confirmed any of them.

Every figure below comes from ``make sizing`` at commit 1f7d3fa, which prints
them from the committed tables, unless a figure names another run. The column
of the sizing on the prototype's sizes is from commit e6a6f28, before the
kit's current-factor, width and length terms were counted. The grid search was
run with ``make sizing-search`` at commit e6a6f28. At commit d342ab2 the sense
tails became 10 units of 10 / 2 um a tail against 8 on ``ibcm``, in place of 5
of 20 / 2 um against 4, so that the tail array can be placed in common
centroid (*Design review of the architecture*, finding 36). The area and the
current density are the same, and ``make sizing`` printed the same figures
apart from the line that names the tails. ``make sizing-search`` at commit
50f7283, with its grid of sense tails in the new units, still picked the sizes
in the code. At commit 1f7d3fa, with the kit's terms counted, it picks a
12 / 0.5 um steering pair instead of 11 / 0.5 um, with 4.4 % of least margin
to the goals against 3.7 %, and exits non-zero. The sizes in the code have not
been changed to its pick.

At commit 4c88bfb the margin study re-sized two groups, the NMOS mirror units
from 20 / 2 um to 40 / 2 um and the steering pair from 11 / 0.5 um to
14 / 0.5 um, as section Margin study describes. The chosen sizes below are
the new ones. The other tables and figures of this document come from the
runs that they name, most from commit 1f7d3fa with the previous sizes.

Running the sizing
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 40

   * - Command
     - What it does
   * - ``make tables``
     - Sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice, one thread a run and
       the runs spread over the cores, and runs the mismatch Monte Carlo. It
       writes the CSV tables under ``grismo/sizing/tables/``. Run it after a
       kit update and commit the result.
   * - ``make sizing``
     - Prints every table of this document from the committed tables and
       judges each figure against its limit and the project's goal. It exits
       non-zero when a figure misses its limit.
   * - ``make sizing-search``
     - Ranks a grid of mirror units, steering pairs and sense amplifiers, and
       fails when its pick differs from the sizes in the code. It took two to
       four minutes on eight cores.

You change a size in ``FcsSizes`` (``grismo/sizing/fcs.py``) or
``SenseSizes`` (``grismo/sizing/cmfb.py``), and run ``make sizing`` to see
what it does to each row.

The chosen sizes
----------------

All lengths and widths are in um. The mirror units are repeated, so a group of
n units is n devices of the unit size.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 30

   * - Device
     - W / L
     - Units
     - Current
   * - NMOS pair M1, M2
     - 8 / 0.5
     - 1 each
     - IB each
   * - PMOS pair M3, M4, in its own well on its tail node
     - 40 / 0.5
     - 1 each
     - IB each
   * - NMOS unit: bias diode, tail, flip branch
     - 40 / 2
     - 2, 4, 2
     - IB, 2 IB, IB
   * - PMOS unit: diode, main tail, trim source
     - 40 / 2
     - 8, 14, 4
     - IB, 1.75 IB, 0.5 IB (t = 1/4)
   * - Flip cascode, gate on ``vcm``
     - 8 / 0.5
     - 1
     - IB
   * - Steering pair, in its own well on its common source
     - 14 / 0.5
     - 1 each
     - 0.5 IB shared
   * - Dump cascode, PMOS with its gate on ``vcm``, in its own well
     - 10 / 0.5
     - 1
     - (1 - f) 0.5 IB
   * - Sense input pairs and the copy pair
     - 14 / 1
     - 1 each
     - 25 uA each
   * - Sense diode loads (``cmfb``, the other node, ``cmref``)
     - 12 / 0.8
     - 1 each
     - 50 uA
   * - Sense tails, NMOS units of 10 / 2
     - 10 / 2
     - 10 a tail, 8 on ``ibcm``
     - 50 uA a tail, ``ibcm`` = 40 uA

The supply current at IB = 20 uA is 530 uA: 340 uA for the four cells with
their bias inputs, and 190 uA for the CMFB amplifier with ``ibcm``.

Two parts differ from *Grismo architecture*, section Floating current source
(FCS) cell. The steering pair's device to ``vss`` is cascoded by a PMOS whose
gate is on ``vcm``. Without it that device works at about five times the VDS
of the device to the tail node, carries more current at equal gates, and the
loop needs a step between ``cmfb`` and ``cmref`` to restore f. That step
reached -15.2 mV of common-mode error at the cold crossing and IB = 80 uA. The
cascode runs at the PMOS pair's current density with its gate on ``vcm``, so
at f = 1/2 its source sits at the PMOS tail node's voltage, and within 0.1 V
of it over f = 1/4 to 3/4. The step then falls to -4.5 mV. It adds one device to a cell and no current. The
steering pair is 11 / 0.5 um, a little below the PMOS pair's current density,
which lowers the steering source and gives the trim source its margin.

How the figures are made
------------------------

Device tables
~~~~~~~~~~~~~

``grismo/sizing/tables.py`` sweeps VGS from 0.2 to 2.4 V in 25 mV steps at
abs(VDS) = 1 V, for W = 10 um in two fingers, at L = 0.45 (NMOS) or 0.4
(PMOS), 0.5, 0.8, 1 and 2 um, and at source-bulk voltages of 0, 0.6 and
1.2 V. The third voltage was added so that the NMOS pair's source, which sits
near 0.75 V, is interpolated rather than extrapolated. The tables hold the
five locked corners and both crossings (ss at -40 C and 3.0 V, ff at 125 C and
3.0 V). Their columns are ID / (W / L), gm / ID, gds / ID, VDsat, VTH, and Cgg,
Cgs, Cgd and the drain junction capacitance per um of width. The gate
capacitances include the overlap parts.

A device carrying a current is found by interpolating VGS at its current
density, quadratically across the three source-bulk voltages. A drain voltage
other than 1 V is carried over linearly with gds / ID. For the steering pair
this agreed with an ngspice operating point within 0.3 % of the split f.

Mismatch constants
~~~~~~~~~~~~~~~~~~

The kit draws four mismatch terms for each instance of sg13_hv_nmos and
sg13_hv_pmos in ``sg13g2_moshv_mod_mismatch.lib``. The threshold shift
``delvto`` and the current factor ``factuo`` have a sigma of their constant
over sqrt(m l w) in um, and W and L each get an offset of ``dw_mm`` and
``dl_mm`` once per instance, whatever its m and ng. A matched group is
therefore drawn as one unit per instance, as the netlist writes it and the
layout draws it (*Design review of the architecture*, finding 34). The
constants are read from ``sg13g2_moshv_mismatch.lib`` under ``PDK_ROOT`` by
``grismo/sizing/mismatch.py``, which fails, naming the file, when the file or
a parameter is missing or a value is not a positive number.

The third argument of each ``agauss`` call is ``(mm_ok != 1 ? 0 : 1)``, and
``mm_ok`` defaults to 1. The model file notes that its values are one-sigma
deviations. A test run of ngspice 45 drew a sigma of 98.3 Ohm with
``agauss(1000, 100, 1)`` and 35.0 Ohm with ``agauss(1000, 100, 3)`` over 300
instances each, so the third argument divides the deviation, and each constant
is one sigma.

The threshold constant is also measured. ``grismo/sizing/mismatch.py`` draws
120 pairs of 10 / 1 um devices of each type at tt with fixed seeds (1 for
NMOS, 2 for PMOS), and reads the VGS difference at 10 nA per square. The
threshold constant is the sample sigma times sqrt(W L / 2), and its sampling
error is that over sqrt(2 (n - 1)).

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 10 10 10

   * - Device
     - A_VT measured
     - Threshold used by the sizing
     - Kit delvto_mm
     - Kit factuo_mm
     - Kit dW and dL
   * - sg13_hv_nmos
     - 6.36 ± 0.41 mV um
     - 6.77 mV um
     - 7 mV um
     - 0.5 % um
     - 3 nm each
   * - sg13_hv_pmos
     - 4.48 ± 0.29 mV um
     - 4.77 mV um
     - 4.5 mV um
     - 0.4 % um
     - 3 nm each

The sizing keeps the measured threshold constant plus one sampling error, so
that the random rows keep their margin if the draw was low. It is 3 % below
the kit's figure for NMOS and 6 % above it for PMOS. The other three terms are
the kit's.

Each unit's relative current error at a fixed gate voltage is the root sum of
squares of four parts. The threshold part is gm / ID times A_VT / sqrt(W L),
with gm / ID from the tables. The current factor is taken to carry one to one
into the current, and the width as dW / W, since the tables hold one width.
The length part is dL / L times the sensitivity d ln ID / d ln L at a fixed
gate voltage, which the tables give from the currents at the neighbouring
lengths. The threshold of these devices moves with L, so the magnitude of
this sensitivity is 0.37 for the 20 / 2 um NMOS unit, 1.39 for the 40 / 2 um
PMOS unit, 1.26 for the 12 / 0.8 um sense load and 1.56 for the 11 / 0.5 um
steering device at 20 uA, rather than the 1 of a 1 / L law. A group of n units has 1 / sqrt(n) of a
unit's error. Over gm / ID, the same figure is the sigma of a device's gate
voltage at a fixed current.

For the 2 um mirror units the threshold dominates. The kit's other terms
raise the tail imbalance at tt by 0.3 % at 5 uA and by 3 % at 80 uA. For the
short devices of the common-mode loop they weigh more. The sense load's gate
voltage sigma rises from 1.45 to 1.87 mV and the steering device's at 20 uA
from 1.92 to 2.28 mV (kit's delvto). The steering source level therefore
rises from 2.84 to 2.87 mV a sigma to 3.19 to 3.51 mV. The level takes the
steering device at the largest IB, where its gm / ID is least.

Cell operating point
~~~~~~~~~~~~~~~~~~~~

Each pair is solved with its tail current, the NMOS pair with its bulk on
``vss`` and the PMOS pair with its well on its tail node. The cascodes sit at
``vcm`` minus or plus their own VGS. The steering source sits at ``cmref``
plus abs(VGS) of the device on ``cmref``, and ``cmfb`` is what the device to
the tail needs for its share f. The saturation margin VDS - VDsat of every
device is taken at IB = 5, 20 and 80 uA, at both ends of the range of f that
the tail imbalance asks, and with 0 V and plus or minus 100 mV of input, the
outputs then 50 mV apart. The trim source and the steering devices also lose
3 sigma of the steering source level, which moves with the gate voltages of
the ``cmref`` diode and the steering device and with the copy tail's current
(3.19 to 3.51 mV a sigma with the constants used).

The systematic tail imbalance is the sum of the mirrors' errors from their
drain voltages, each against its own diode: the NMOS tail and the flip branch
against the bias diode, and the main tail and the trim source against the
PMOS diode. The random imbalance takes each unit's current error from the four
mismatch terms above. The bias diode is common to the NMOS tail and the flip
branch, so it cancels, and the PMOS diode sets both the main tail and the trim.

Common-mode loop
~~~~~~~~~~~~~~~~

The loop transconductance is the sense gain gm(input) / gm(load) times the
steering pair's differential gm, both from operating points. The dominant node
is one z pin: 0.2 pF, the drains of cells A and B, a sense input gate, and half
of cell C's input, which loads ``zp`` only. The non-dominant poles are the
``cmfb`` line (the diode load, two sense drains, the steering gates of cells A
and B, and 0.05 pF of wiring), the PMOS tail node, the steering source and the
sense pair's tail node. The last two come with a lower left-half-plane zero
each. The phase sum is the sum of atan(f_c / p) over the poles, less that of
the zeros, at the solved crossover f_c.

The n-well capacitances of the PMOS pair and the steering pair are estimated
from the kit's isolation-box diode (70 aF/um² and 0.47 fF/um), which stands in
for the n-well to substrate diode. The layout step replaces every capacitance
with an extracted one.

The common-mode error is abs(systematic) plus 3 sigma of the random parts,
each of which takes the four mismatch terms.
The systematic part is the step between ``cmfb`` and ``cmref`` that steers the
systematic imbalance, over the sense gain. The random parts are the residual
of the two cells' tail mismatch over the loop transconductance, the steering
pairs' offset and the sense amplifier's offset, each referred to the z common
mode.

Results
-------

Each figure is the worst over the five corners, both crossings and the three
IBs, at the corner and IB named.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 20

   * - Row
     - Sizing
     - Limit
     - Goal
     - Worst at
   * - gm_tuning_ratio
     - 5.69
     - ≥ 3.0
     - ≥ 3.9
     - ss_cold
   * - gm_flatness (stretch), slope over ±50 mV at 20 uA
     - 7.23 %
     - ≤ 10 %
     - ≤ 8.3 %
     - ff_cold
   * - a_offset, 3 sigma
     - 7.59 mV
     - ≤ 15 mV
     - ≤ 10.5 mV
     - fs
   * - Headroom at 3.0 V, 80 uA, 100 mV of input
     - 137 mV
     - ≥ 0
     -
     - NMOS pair, ss_hot
   * - Trim range used
     - 6.34 %
     - ≤ 12.5 %
     -
     - ff_cold, 5 uA
   * - Saturation margin
     - 57.1 mV
     - ≥ 50 mV
     -
     - trim source, ss_cold, 80 uA
   * - supply_current at 20 uA
     - 530 uA
     - ≤ 800 uA
     - ≤ 560 uA
     - all corners
   * - beta, deviation from 1.5
     - 1.3 %
     - ≤ 10 %
     - ≤ 7 %
     - ff_hot
   * - beta, spread over corners
     - 2.39 %
     - ≤ 5 %
     -
     - all corners
   * - cm_error_mismatch, 3 sigma
     - 33.7 mV
     - ≤ 50 mV
     - ≤ 35 mV
     - ss_cold, 80 uA
   * - cm_error, no mismatch
     - 4.46 mV
     - ≤ 50 mV
     - ≤ 35 mV
     - ss_cold, 80 uA
   * - Phase sum
     - 14.4 degrees
     - ≤ 30 degrees
     -
     - fs, 80 uA
   * - cmfb_phase_margin, 0.05 pF on ``cmfb``
     - 75.6 degrees
     - ≥ 55 degrees
     - ≥ 71.5 degrees
     - fs, 80 uA

Every row meets its limit and the project's goal in this estimate. The
tightest goals are the common-mode error (4 % inside 35 mV) and the phase
margin (6 % above 71.5 degrees). The flatness goal of 8.3 % is the stretch
limit over 1.2, the ratio of the prototype's bench figure (8.7 %) to what these
tables give for the same pairs (7.2 %).

.. list-table:: Figures at each corner
   :header-rows: 1
   :widths: 10 8 10 10 10 9 10 10

   * - Corner
     - gm ratio
     - Headroom NMOS / PMOS
     - Trim used, worst IB
     - Least margin, trim source
     - beta
     - cm error 5 / 20 / 80 uA
     - Phase margin 5 / 20 / 80 uA
   * - tt
     - 6.07
     - 246 / 488 mV
     - 5.33 %
     - 62.0 mV
     - 1.500
     - 30.6 / 28.8 / 29.1 mV
     - 87.8 / 83.7 / 75.8
   * - ss_hot
     - 6.28
     - 137 / 463 mV
     - 4.24 %
     - 67.7 mV
     - 1.512
     - 32.0 / 29.4 / 30.2 mV
     - 88.1 / 84.0 / 76.0
   * - ff_cold
     - 5.81
     - 337 / 541 mV
     - 6.34 %
     - 62.4 mV
     - 1.487
     - 30.3 / 29.3 / 28.9 mV
     - 87.4 / 83.5 / 75.8
   * - sf
     - 6.07
     - 215 / 522 mV
     - 5.32 %
     - 63.6 mV
     - 1.500
     - 31.3 / 29.5 / 28.7 mV
     - 87.8 / 83.8 / 75.9
   * - fs
     - 6.07
     - 277 / 454 mV
     - 5.33 %
     - 60.7 mV
     - 1.500
     - 29.9 / 28.2 / 29.4 mV
     - 87.8 / 83.6 / 75.6
   * - ss_cold
     - 5.69
     - 211 / 404 mV
     - 5.84 %
     - 57.1 mV
     - 1.484
     - 29.5 / 29.7 / 33.7 mV
     - 87.8 / 84.0 / 76.6
   * - ff_hot
     - 6.43
     - 263 / 597 mV
     - 4.50 %
     - 70.3 mV
     - 1.520
     - 33.3 / 31.2 / 29.1 mV
     - 88.0 / 83.9 / 75.7

beta is read at IBD = 20 uA and IBC = 2.035 IBD, the ratio that gives 1.5 at
tt. The trim source is the device with the least margin at every corner. At
80 uA the crossover lies at 41 to 57 MHz and the ``cmfb`` line's pole at 201
to 275 MHz. The phase margin at 80 uA falls by about 4 degrees for each
0.05 pF on ``cmfb``: 79.7 to 80.5 degrees with no wiring, 71.7 to 73.0 with
0.1 pF and 65.0 to 66.6 with 0.2 pF.

The pair width was picked from the table that ``make sizing`` prints, with
both pairs scaled together. 8 / 0.5 um and 40 / 0.5 um is the widest pair that
keeps the flatness within 8.3 % and the offset within 10.5 mV. Its gm per
supply current at 80 uA is 0.37 mS/mA at tt. Pairs twice as wide reach
0.50 mS/mA but 13.0 % of flatness, and 8 times as wide reach 0.81 mS/mA and
30.5 %.

With M1C at half width, beta falls to 1.327 to 1.363. It leaves the 1.35 to
1.65 window at tt, ff_cold, sf, fs and ss_cold, and stays inside at ss_hot
(1.355) and ff_hot (1.363). The fault of the specification is judged by the
beta bench on the netlist, which is not built yet.

Comparison with the prototype
-----------------------------

*Grismo architecture* carries the figures of a schematic prototype from *Design
review of the architecture*, findings 19 to 30. The sizing was also run on
the prototype's sizes (40 / 1 um sense inputs, 12 / 1 um loads, 40 uA sense
tails, a 10 / 0.5 um steering pair and no dump cascode) to see how far the
estimate is from a simulated circuit. That run kept the project's 40 / 2 um
PMOS mirror unit, where the prototype has 20 / 2 um, and so does the column
below except in the trim source's row. Runs on the committed tables at commits
e6a6f28 and 71e0741 gave phase margins on these sizes about 1 degree lower than the
column (69.5 to 70.5 degrees with no wiring, 63.8 to 64.8 with 0.05 pF). The
run that gave the column's figures is not known.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14

   * - Figure
     - Prototype
     - Sizing on the prototype's sizes
     - Sizing on the chosen sizes
   * - Sense gain
     - about 1.7
     - 1.81 to 1.91
     - 1.11 to 1.19
   * - Crossover at 80 uA
     - 47 to 68 MHz
     - 55 to 77 MHz
     - 41 to 57 MHz
   * - Phase margin at 80 uA, no wiring
     - 73.6 to 74.9 degrees
     - 70.5 to 71.5 degrees
     - 79.7 to 80.5 degrees
   * - Phase margin at 80 uA, 0.05 pF
     - 68.4 degrees
     - 64.8 to 65.8 degrees
     - 75.6 to 76.6 degrees
   * - cm error without mismatch
     - -1.8 to -14.3 mV
     - -2.0 to -9.3 mV
     - -4.4 to +3.5 mV
   * - cm error, 3 sigma
     - 24.2 to 34.1 mV
     - 20.4 to 26.4 mV
     - 28.2 to 33.7 mV
   * - Trim source margin at the cold crossing, 80 uA, no mismatch
     - 53.6 mV
     - 55.7 mV at f = 1/2, 50.2 mV in ngspice at equal gates, with the
       prototype's 20 / 2 um PMOS unit (92 and 86 mV with the project's
       40 / 2 um unit)
     - 84.4 mV at f = 1/2, 83.4 mV in ngspice and 83.5 mV on the DDGA's
       netlist at equal gates
   * - gm ratio
     - 5.53 to 6.19
     - 5.69 to 6.43 (same pairs)
     - 5.69 to 6.43
   * - beta ratio r
     - 2.08
     - 2.035 (same pairs)
     - 2.035
   * - Supply at 20 uA
     - 493 to 506 uA
     - 500 uA
     - 530 uA

These figures differ from the prototype's by more than 10 %:

* The sense gain is 1.11 to 1.19, against about 1.7. The smaller inputs and
  shorter loads were chosen to raise the ``cmfb`` pole, which was the part of
  the loop to improve. The phase margin now falls by 4 degrees for each
  0.05 pF on the line, against 5.8 in the prototype and in the sizing on its
  sizes.
* The crossover on the prototype's sizes is about 15 % above the prototype's,
  and the phase margin about 3 degrees below it. The estimate of the phase
  margin is therefore on the safe side by about that much, and its
  sensitivity to the line agrees.
* The 3-sigma common-mode error on the prototype's sizes is 4 to 8 mV below
  the prototype's. Part of that is sampling, because the prototype's figure
  is from 40 samples. The estimate of the error may be low by as much on the
  chosen sizes, which would take the worst corner to about 42 mV, past the
  goal of 35 mV and within the limit of 50 mV.
* The systematic common-mode error on the prototype's sizes reaches -9.3 mV,
  of which the steering pair's drain voltages give most. The cell tails' term
  is 5.2 to 5.3 mV a sigma against the prototype's 6.6 to 7.1 mV, which
  follows from the 15 % higher crossover.
* With the pairs 8 times wider and the flip cascode kept, the sizing gives
  22.4 mV of common-mode error at ss_hot and 80 uA, against 51.5 mV in the
  prototype. The sizing sees the systematic term return, as finding 29 says,
  but by less.
* The random tail mismatch at 5 uA is 4.0 to 6.0 % at 3 sigma with 20 / 2 um
  units, against about 9.1 % in the review's estimate. The sizing leaves out
  the bias diode's mismatch, which is common to the NMOS tail and the flip
  branch and cancels between them. The review's method is not described, so
  whether this accounts for the difference is not known.

The trim source on the prototype's sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim source's margin at the cold crossing and 80 uA agrees with the
prototype's once the sizing runs on the prototype's PMOS mirror unit too. The
first run of this comparison gave 92 mV at f = 1/2, and ngspice 86 mV at equal
gates, against the prototype's 53.6 mV, but it kept the project's 40 / 2 um
PMOS unit. The prototype's unit is 20 / 2 um (*Design review of the
architecture*, finding 32), which runs the trim source at twice the current
density. With the prototype's whole set of sizes, the 20 / 2 um PMOS unit
included, the sizing gives 55.7 mV at f = 1/2, 2.1 mV above the prototype. An
ngspice operating point of the PMOS half of the cell on those sizes gives 50.2
mV at equal gates (f = 0.473), against 49.1 mV from the tables at that f. The
steering source stays where it was, and the trim source's VDsat rises by 36.5
mV, which is the whole difference. The review's run of the prototype with 40 /
2 um PMOS units kept 89 mV (cells C and D) and 99 mV (cells A and B) there. On
the prototype's sizes the saturation check, with the 3-sigma range of f and 3
sigma of the steering source level, leaves 29.7 mV and fails, as the prototype
did with 44.1 mV in the worst of 40 samples (finding 27). On the chosen sizes
the DDGA's generated netlist keeps 83.5 mV at the cold crossing and 80 uA with
the steering gates equal, against the sizing's 84.4 mV
(``test_trim_source_margin_against_the_sizing`` in
``tests/test_ddga_operating.py``, run at commit d342ab2). The margin with
mismatch, 58.6 mV in the saturation check, stays to be measured by the netlist
benches.

These figures on the prototype's sizes are printed by ``python -m pytest -s
tests/test_sizing_report.py -k prototype`` at commit 71e0741, which holds the
55.7 mV within 10 mV of the prototype's figure. The other rows of the column
come from the first run, with the 40 / 2 um unit. The 20 / 2 um unit moves the
common-mode error by at most 1.0 mV at any corner and IB (20.8 to 26.9 mV at 3
sigma, -2.3 to -9.7 mV without mismatch).

Second simulations and hand calculations
----------------------------------------

The tests in ``tests/test_sizing.py`` and ``tests/test_mismatch.py`` compare
the estimate with other sources at one point each.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18

   * - Figure
     - Sizing
     - Other source
   * - gm of the NMOS pair device, 8 / 0.5 um at 20 uA, tt
     - 249.6 uS, source 0.746 V
     - 253.2 uS, 0.749 V (ngspice)
   * - gm of the PMOS pair device, 40 / 0.5 um at 20 uA, tt
     - 249.9 uS, source 2.357 V
     - 246.9 uS, 2.360 V (ngspice)
   * - PMOS half at ss_cold, 80 uA: steering source, trim margin
     - 2.7747 V, 84.4 mV
     - 2.7757 V, 83.4 mV (ngspice)
   * - Same without the dump cascode
     - 2.7691 V, 89.9 mV
     - 2.7691 V, 90.0 mV, f = 0.472 at equal gates (ngspice)
   * - Mismatch constant
     - read by the Monte Carlo
     - sample sigma times sqrt(W L / 2), recomputed in the test from the
       samples
   * - Phase margin with two poles at 2.5 f_u
     - 50.9 degrees
     - 50.9 degrees, as in *Design review of the architecture*, finding 16
   * - Steering source level, one sigma, with 7 and 4.5 mV um
     - 3.23 mV
     - 2.41 mV as the root sum of squares of the load's and the steering
       device's threshold sigma alone. The kit's other terms of both devices
       are held against the Monte Carlo runs below

Monte Carlo of the mismatch terms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_sizing_mismatch.py`` holds the sizing's mismatch terms against
ngspice runs with the kit's ``mos_tt_mismatch`` library, each unit its own
instance. The tail imbalance deck takes the mirror lines of one cell from the
generated netlist (the bias diode, the NMOS tail, the flip branch and its
cascode, the PMOS diode, the main tail and the trim source), fed with
IB = 5 uA at tt. The drains of the NMOS tail, the PMOS tail and the trim
source are held at 0.8210, 2.2685 and 2.8175 V, the voltages of cell A in an
operating point of the whole DDGA at tt and 5 uA. Seeds 1 to 40 are run, one
ngspice run a seed and four at a time. The imbalance of each seed is the
PMOS tail current plus half the trim current, less the NMOS tail current,
over 2 IB. The unit rows pool each unit's deviation from the mean of its group
over the 40 seeds. The diode rows draw 200 diode-connected devices, each with
its own current source, in one run with seed 1.

The sizing's figures in the table use the kit's delvto, except for the tail
imbalance, which is given with the constants that the sizing uses too. All
figures are from
``PYTHONPATH=$PWD .venv/bin/python -m pytest -q -s tests/test_sizing_mismatch.py``
at commit 1f7d3fa.

.. list-table::
   :header-rows: 1
   :widths: 26 20 20

   * - Figure, one sigma
     - Sizing
     - ngspice Monte Carlo
   * - Tail imbalance at tt and 5 uA, in % of 2 IB
     - 1.697 % with the constants used, 1.742 % with the kit's delvto
     - 1.836 % over 40 seeds (mean +0.50 %)
   * - Current of one 20 / 2 um NMOS unit at 2.5 uA
     - 1.942 %
     - 1.949 %, 200 degrees of freedom
   * - Current of one 40 / 2 um PMOS unit at 0.625 uA
     - 1.064 %
     - 1.042 %, 920 degrees of freedom
   * - VGS of the 12 / 0.8 um sense load at 50 uA
     - 1.865 mV (1.452 mV from the threshold alone)
     - 1.867 mV, 200 diodes
   * - VGS of the 11 / 0.5 um steering device at 20 uA
     - 2.284 mV (1.919 mV from the threshold alone)
     - 2.324 mV, 200 diodes

The Monte Carlo's tail imbalance sigma is 8 % above the sizing's figure with
the constants used, and 5 % above it with the kit's delvto. The test holds the
first within 15 %. A sigma from 40 samples has a sampling error of about 11 %,
so the test can catch an error of a factor of 2, but not one of 10 %. The
unit and diode rows have 2 to 5 % of sampling error and agree within 3 %. The
mean of +0.50 % is within its sampling error of 0.29 % of the sizing's
systematic imbalance of +0.23 % at tt and 5 uA.

Margin study
------------

The 500-sample reference of ``make mc500`` at commit c0d1a8e put the signed
common-mode error at -38.07 mV at the cold crossing (ss, -40 C, 3.0 V) and
80 uA, past the margin goal of 35 mV, with a mean of -6.4 mV and a sigma of
10.5 mV (*Monte Carlo of the DDGA*). Every other mismatch row kept its goal.
At that point the variance split by device group, with 200 samples from
seed 1 and each copy run with ``signoff sim signoff/ddga.toml cm --schematic
--corner ss_hot --at temp=-40 --at ib=80u``, gave these shares.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma (mV)
     - Share of the whole's variance
   * - Flip branch and its cascode
     - 6.77
     - 39 %
   * - NMOS diode and tail
     - 4.91
     - 20 %
   * - Sense amplifier
     - 3.48
     - 10 %
   * - PMOS mirror
     - 3.15
     - 8 %
   * - Steering pair and its cascode
     - 2.06
     - 4 %
   * - FCS pairs
     - 0.24
     - 0 %
   * - Whole
     - 10.89
     - 100 %

The NMOS mirror carries most of it, so the plan's lever, its units widened
at their length, was tried first. At 80 uA a 20 / 2 um unit carries 20 uA and
runs in strong inversion, where a wider unit lowers the threshold's spread and
its gm / ID rises nearly as much, so the current error falls little. The
second lever is the loop's transconductance, the sense gain times the
steering pair's gm, which divides every error of the cells. Each candidate
was written with ``grismo.ddga.netlist.write`` from the sizing with the sizes
changed, and its cm bench run at the miss point with 200 samples from seed 1.

.. list-table:: Signed error at the cold crossing and 80 uA, 200 samples
   :header-rows: 1

   * - NMOS unit
     - Steering pair
     - Signed error (mV)
     - Sizing's phase margin
     - Sizing's least saturation margin
   * - 20 / 2 um
     - 11 / 0.5 um
     - -39.20 to +26.12
     - 75.6 degrees
     - 57.1 mV
   * - 30 / 2 um
     - 11 / 0.5 um
     - -38.02 to +25.13
     -
     -
   * - 40 / 2 um
     - 11 / 0.5 um
     - -37.17 to +24.45
     - 75.6 degrees
     - 58.4 mV
   * - 20 / 2 um
     - 16 / 0.5 um
     - -34.14 to +23.43
     - 71.5 degrees, at the goal
     - 56.4 mV
   * - 40 / 2 um
     - 14 / 0.5 um
     - -33.99 to +22.84
     - 73.0 degrees
     - 67.0 mV
   * - 40 / 2 um
     - 15 / 0.5 um
     - -32.64 to +22.58
     - 72.2 degrees
     - 62.4 mV
   * - 40 / 2 um
     - 16 / 0.5 um
     - -32.42 to +21.99
     - 71.5 degrees, at the goal
     - 58.1 mV
   * - 20 / 2 um and 40 / 2 um
     - 22 / 0.5 um
     - -29.97 and -28.47 to +21.39 and +20.14
     - 67.2 degrees, short of the goal
     - under 50 mV, past the limit

Doubling the NMOS unit bought 2 mV, and the steering pair the rest. The
40 / 2 um unit with the 14 / 0.5 um steering pair was taken. It keeps the
sizing's phase margin goal of 71.5 degrees with 1.5 degrees to spare, and its
least saturation margin rises from 57.1 to 67.0 mV. The wider steering pair
needs less gate-source voltage, which leaves the trim source more VDS (65.2 mV
with the 20 / 2 um units), and the least margin moves to the steering device
at ss_hot. The steering pair keeps four fingers a
side, which the common-centroid pair needs. The 15 / 0.5 um pair would leave
3 fingers a side.

.. list-table:: Cost of the change
   :header-rows: 1

   * - Change
     - Gate area a cell
     - Supply current and gm
   * - NMOS units 20 / 2 to 40 / 2 um, 8 units
     - +320 um2 (320 to 640 um2)
     - none, the currents are set by the unit counts
   * - Steering pair 11 / 0.5 to 14 / 0.5 um, 2 devices
     - +3 um2
     - none
   * - Both, in four cells
     - +1,292 um2
     - gm per supply current unchanged

``make sizing-search``, its grid widened with the 40 / 2 um unit and the
14 / 0.5 um pair, ran at commit e60e004 on 2 cores in 40 min 28 s. It still
fails, since its pick is the 40 / 2 um unit with the 11 / 0.5 um pair, with
5.4 % of least margin to the goals, where the chosen sizes have 2.1 %, both
set by the phase margin. The search ranks the sizing's estimates, and the
sizing puts the pick's common-mode error at 32.1 mV at the cold crossing and
80 uA where the schematic gave -37.17 mV with 200 samples, past the goal. The
sizes in the code were kept.

``make sizing`` at commit 4c88bfb prints every check within its limit and its
goal. Its estimate of cm_error_mismatch at the cold crossing and 80 uA falls
from 33.7 to 29.3 mV, its phase margin from 75.6 to 73.0 degrees at fs and
80 uA, and its headroom rises from 137 to 197 mV at ss_hot. gm, flatness,
a_offset, beta and the supply current are unchanged.

Sign-off on the finger copy
---------------------------

Magic extracts every finger as its own device, so the extracted DDGA will hold
about 1,300 devices where the schematic holds 215 instances with ng. ``make
fingers`` writes a flat copy of the schematic with each finger its own device
and the row-end dummies of the primitives (``build/fingers/``), and ``make
signoff-fingers`` runs ``signoff run signoff/ddga.toml`` once on the committed
schematic and once on the copy (``-D netlists=build/fingers``), with the same
benches, rows and fault. It then sums each bench's run time from the start and
end files of its single-thread runs, and prints each row's figure on both
netlists.

The figures below come from ``make signoff-fingers JOBS=6`` at commit
34e7cfa, on a machine with no other work. Each run is one ngspice thread, so a
run's time is its CPU time. The sum of the runs agrees with the CPU time of
the whole sign-off, which the operating system measured, within 2.1 % on the
schematic and 1.1 % on the copy.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Schematic (s)
     - Finger copy (s)
   * - cm
     - 135
     - 183.2
     - 1117.5
   * - cmstep
     - 15
     - 75.9
     - 732.3
   * - cmloop
     - 15
     - 44.1
     - 555.3
   * - beta
     - 45
     - 51.4
     - 318.0
   * - w_level
     - 40
     - 42.9
     - 274.1
   * - beta_bias
     - 5
     - 14.3
     - 178.7
   * - offset
     - 40
     - 22.9
     - 126.7
   * - gm
     - 5
     - 12.3
     - 91.8
   * - supply
     - 5
     - 5.6
     - 89.7
   * - Fault m1c_half_width, wall time
     -
     - 4.9
     - 12.9
   * - Sum of the runs
     -
     - 457.4
     - 3497.0
   * - CPU time of the whole sign-off
     -
     - 467.2
     - 3536.3
   * - Wall time on 6 cores
     -
     - 85.9
     - 622.0

The finger copy takes 58.9 CPU minutes, under the target of 60 for every
bench and fault together, with 1.1 minutes to spare. The copy has no wiring
resistance or capacitance, which the extraction will add. The three largest
costs are the cm bench (135 runs of about 8 s), the common-mode step (15
transient runs of about 49 s) and cmloop (15 runs of about 37 s). The fault's
figure is its wall time only, since its five beta runs go in parallel.
Widening the fingers to 10 um, the model's limit, is the next lever when the
extraction passes the target. It was not measured here. The margin study
later doubled the NMOS mirror units, which gives the copy 1,427 devices
against these 1,291. The copy has not been timed again at those sizes, and
with about 10 % more devices it may pass the target.

Every row of the configuration has these figures on both netlists, each the
worst over the corners and IBs that the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Finger copy
   * - gm_tuning_ratio
     - 5.627
     - 5.627
   * - beta
     - 1.4752 to 1.4938
     - 1.4752 to 1.4938
   * - cmfb_phase_margin (degrees)
     - 79.46
     - 79.54
   * - cm_error (mV)
     - 4.018
     - 4.020
   * - cm_error_mismatch (mV, 40 samples)
     - 31.69
     - 26.84
   * - beta_mismatch (40 samples)
     - 1.4505 to 1.5238
     - 1.4492 to 1.5229
   * - a_offset (mV, 40 samples)
     - -9.39 to +8.20
     - -9.42 to +9.06
   * - supply_current (uA)
     - 536.09
     - 536.09
   * - gm_flatness (%)
     - 7.241
     - 7.241
   * - vw_bandwidth (MHz)
     - 28.63
     - 28.40
   * - beta_ab_bias
     - 1.4753 to 1.4944
     - 1.4753 to 1.4944
   * - w_offset (mV, 40 samples)
     - 9.78
     - 9.83
   * - cm_error_signed (mV, 40 samples)
     - -34.48 to +38.12
     - -29.98 to +32.55
   * - cm_step_overshoot (%)
     - 0.0096
     - 0.0028
   * - gm_floor (uS)
     - 75.12
     - 75.12

The rows without mismatch agree to the last printed digit, apart from the
phase margin, vw_bandwidth and cm_error, which the copy's junction
capacitance moves, and the step's overshoot, which is near zero on both.
The mismatch rows differ by more, because the kit draws each instance's
offsets in turn from the seed, and the copy's 1,291 devices in row order take
other draws than the schematic's 215 instances (*Grismo architecture*, section
Corners and Monte Carlo). The common-mode rows read about 5 mV lower on the
copy, which is a different draw of the same spread, not a gain in margin.
Under the planted fault m1c_half_width beta falls to 1.4086 to 1.4253 over the
five corners on the schematic and to 1.4022 to 1.4344 on the copy, so the
fault takes effect on both.

Every bench also ran once on the copy at both crossings, without samples:
ss at -40 C and 3.0 V with worst-case passives (``--corner ss_hot --at
temp=-40``), and ff at 125 C and 3.0 V with best-case passives (``--corner
ff_cold --at temp=125 --at vdd=3.0``). Each ran with ``signoff sim -j 1
--samples 0 signoff/ddga.toml BENCH ... --schematic -D netlists=build/fingers``
at commit 34e7cfa. Every run converged, and every row met its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, -40 C, 3.0 V
     - ff, 125 C, 3.0 V
   * - gm_tuning_ratio
     - 5.627
     - 6.224
   * - gm_floor (uS)
     - 111.97
     - 78.06
   * - gm_flatness (%)
     - 6.76
     - 3.95
   * - beta
     - 1.4749
     - 1.4978
   * - beta_ab_bias
     - 1.4748
     - 1.4981
   * - vw_bandwidth (MHz)
     - 39.61
     - 29.81
   * - cmfb_phase_margin (degrees, 80 uA)
     - 80.45
     - 79.91
   * - cm_error (mV)
     - 5.73 at 80 uA
     - 5.71 at 5 uA
   * - supply_current (uA)
     - 520.96
     - 532.75

The offset and w level benches, which judge only with samples, printed
a_offset of 0.0 and -0.0007 mV and a w level of 0.72 and 0.76 mV without
mismatch. The longest runs were the common-mode step (171 and 137 s for its
three IBs) and cmloop (93 and 71 s).

Junction capacitance of the copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A device with ng fingers shares its inner diffusions between neighbouring
fingers, while a finger written alone with ng=1 draws both of its diffusions
at the end length of 0.34 um. The copy gives each finger the area and
perimeter of the diffusions that it shares (half of an inner diffusion of
0.38 um), so that it carries about the junction capacitance of a drawn device.
``.venv/bin/python -m grismo.sizing.junction`` sums the zero-bias drain
junction of the devices on ``w`` both ways, from the kit's area and perimeter
formulas and its model constants, with the gate edge counted as the model
counts it (``swjuncap = 3``).

.. list-table::
   :header-rows: 1

   * - Device on ``w``
     - One device of ng fingers (fF)
     - ng devices of one finger (fF)
   * - sg13_hv_pmos 40 / 0.5 um, ng = 8, twice
     - 7.52 each
     - 14.18 each
   * - sg13_hv_nmos 8 / 0.5 um, ng = 2, twice
     - 1.43 each
     - 2.68 each
   * - Sum
     - 17.91
     - 33.72

Single fingers would add about 16 fF on ``w``, against its 1 pF load, and the
same in proportion on every internal node. The copy of the review, written
with ng=1 fingers, lowered the vw -3 dB frequency at tt from 35.99 to
34.82 MHz. The copy of ``make fingers``, with shared diffusions, gives
35.69 MHz at tt in the run above. ``tests/test_junction.py`` holds the hand sum
against the drain capacitance that ngspice reports for five devices, within
5 % (the hand sum reads 1.2 to 1.6 % low), so that the odd-finger formula
applied to an even device, 10 % off, would fail. A real extraction gives each
finger the diffusion that Magic draws, which may differ again, so the copy's
figures are read as an estimate of the extracted ones, with junctions close
to a drawn device's and no wiring.

What the estimate leaves out
----------------------------

* The A-cell offset counts the pairs' threshold mismatch only, not the kit's
  current-factor, width and length terms.
* Every capacitance is a table estimate. The wiring, apart from the 0.05 pF
  budget on ``cmfb``, the well of each device other than the PMOS pair and the
  steering pair, and the coupling of ``cmref`` are not counted.
* Drain voltages other than 1 V are carried over linearly with gds / ID. The
  uncascoded flip branch at 2.5 V is the case furthest from the table.
* The outputs are taken at ``vcm`` plus or minus half the swing. The cm
  bench's floating resistor and the loads at ``o``, ``w`` and ``vret`` are not
  modelled.

Listed misses
-------------

Two test cases of the issue fail and stay in ``tests/test_sizing.py`` as
expected failures, which do not fail CI.

* Two equal poles at 3.2 f_u leave 57.8 degrees, not the 55 degrees that
  *Grismo architecture*, section Common-mode feedback, states. The plan's
  figure takes the crossover at f_u itself, 90 - 2 atan(1 / 3.2) = 55.3
  degrees, while its 50.9 degrees at 2.5 f_u uses the solved crossover, as the
  sizing does.
* The flip cascode at a quarter of the NMOS pair's current density does not
  use up the trim range in this estimate. At ff_cold and 5 uA it asks 6.7 % of
  the 12.5 % (0.7 % systematic and 6.0 % random), where *Design review of the
  architecture*, finding 29, expects it to fail. The test that its
  systematic term rises passes.

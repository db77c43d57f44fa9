Sizing of the FCS cell and the common-mode loop
===============================================

The sizing code picks the devices of the floating current source (FCS) cell
and of the CMFB sense amplifier from tables of the kit's thick-oxide devices,
and shows at every corner, crossing and IB whether the binding rows of the
DDGA specification can be met. Its figures are estimates from single-device
tables. No netlist of the DDGA, no layout and no extraction exists yet, so the
benches of the specification have not confirmed any of them.

Every figure below comes from ``make sizing`` at commit e6a6f28, which prints
them from the committed tables. The grid search was run with
``make sizing-search`` at the same commit. At commit d342ab2 the sense tails
became 10 units of 10 / 2 um a tail against 8 on ``ibcm``, in place of 5 of
20 / 2 um against 4, so that the tail array can be placed in common centroid
(*Design review of the architecture*, finding 36). The area and the current
density are the same, and ``make sizing`` printed the same figures apart from
the line that names the tails. ``make sizing-search`` at commit 50f7283, with its grid of sense tails in the new units, still picked the sizes in the code.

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
     - 20 / 2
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
     - 11 / 0.5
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

``grismo/sizing/mismatch.py`` draws 120 pairs of 10 / 1 um devices of each
type at tt with fixed seeds (1 for NMOS, 2 for PMOS), and reads the VGS
difference at 10 nA per square. The threshold constant is the sample sigma
times sqrt(W L / 2), and its sampling error is that over sqrt(2 (n - 1)).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14

   * - Device
     - A_VT measured
     - Used by the sizing
     - Plan's figure
   * - sg13_hv_nmos
     - 6.36 ± 0.41 mV um
     - 6.77 mV um
     - 7 mV um
   * - sg13_hv_pmos
     - 4.48 ± 0.29 mV um
     - 4.77 mV um
     - 4.5 mV um

The sizing uses the measured value plus one sampling error, so that the
random rows keep their margin if the draw was low.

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
3 sigma of the steering source level, which moves with the thresholds of the
``cmref`` diode and the steering device and with the copy tail's current
(2.84 to 2.87 mV a sigma with the constants used).

The systematic tail imbalance is the sum of the mirrors' errors from their
drain voltages, each against its own diode: the NMOS tail and the flip branch
against the bias diode, and the main tail and the trim source against the
PMOS diode. The random imbalance takes the units' threshold mismatch through
their gm / ID. The bias diode is common to the NMOS tail and the flip branch,
so it cancels, and the PMOS diode sets both the main tail and the trim.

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

The common-mode error is abs(systematic) plus 3 sigma of the random parts.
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
   * - gm_flatness (stretch), slope over ±50 mV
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
     - 6.33 %
     - ≤ 12.5 %
     -
     - ff_cold, 5 uA
   * - Saturation margin
     - 58.6 mV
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
     - 32.6 mV
     - ≤ 50 mV
     - ≤ 35 mV
     - ff_hot, 5 uA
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
tightest goals are the common-mode error (7 % inside 35 mV) and the phase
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
     - 5.31 %
     - 64.0 mV
     - 1.500
     - 30.1 / 28.2 / 27.8 mV
     - 87.8 / 83.7 / 75.8
   * - ss_hot
     - 6.28
     - 137 / 463 mV
     - 4.23 %
     - 70.2 mV
     - 1.512
     - 31.4 / 28.6 / 28.5 mV
     - 88.1 / 84.0 / 76.0
   * - ff_cold
     - 5.81
     - 337 / 541 mV
     - 6.33 %
     - 64.2 mV
     - 1.487
     - 29.9 / 28.7 / 27.8 mV
     - 87.4 / 83.5 / 75.8
   * - sf
     - 6.07
     - 215 / 522 mV
     - 5.31 %
     - 65.7 mV
     - 1.500
     - 30.8 / 28.8 / 27.4 mV
     - 87.8 / 83.8 / 75.9
   * - fs
     - 6.07
     - 277 / 454 mV
     - 5.31 %
     - 62.6 mV
     - 1.500
     - 29.5 / 27.6 / 28.2 mV
     - 87.8 / 83.6 / 75.6
   * - ss_cold
     - 5.69
     - 211 / 404 mV
     - 5.82 %
     - 58.6 mV
     - 1.484
     - 29.1 / 29.1 / 32.6 mV
     - 87.8 / 84.0 / 76.6
   * - ff_hot
     - 6.43
     - 263 / 597 mV
     - 4.49 %
     - 73.0 mV
     - 1.520
     - 32.6 / 30.2 / 27.4 mV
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
     - 27.4 to 32.6 mV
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
  chosen sizes, which would take the worst corner to about 41 mV, past the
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
   * - Steering source level, one sigma
     - 2.74 mV
     - 2.41 mV as the root sum of squares of the load's and the steering
       device's threshold sigma, without the tail's part

What the estimate leaves out
----------------------------

* The current-factor mismatch of the mirror units is not counted. The
  Monte Carlo reads only the threshold part, at 10 nA per square.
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

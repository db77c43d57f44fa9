Monte Carlo of the DDGA
=======================

CI draws 40 mismatch samples of each mismatch row of the DDGA at tt with
fixed seeds. A 40-sample sigma has about 11 % of spread, and the kit draws
each instance's offsets in turn from the seed, so the extracted netlist, whose
devices come in Magic's order, will draw anew. The reference figure of each
row is therefore taken from 500 samples, at tt and at the row's worst corner,
and a row counts as safe when that figure keeps the project's margin goal,
30 % inside the limit.

Three targets outside CI make these figures, all on the committed schematic
through ``signoff sim``, which applies each row's statistic. They compute no
statistic of their own.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
   * - ``make mc-corners``
     - Each mismatch row with 40 samples at ss_hot, ff_cold and the cold
       crossing (ss, -40 C, 3.0 V), and the worst corner of each row
   * - ``make mc500``
     - Each mismatch row with the CI's 40 samples at tt, with 500 samples at
       tt, and with 500 samples at its worst corner from ``make mc-corners``
   * - ``make mc-split``
     - The variance of each mismatch row at its worst IB, split by device
       group, with 200 samples of each group at tt

You run ``make mc-corners`` before ``make mc500``, which reads its result.
``SAMPLES`` and ``SEED`` change the sample count and the seed, and a value
that is not a positive whole number is refused before any target runs.

.. list-table:: Rows, limits and margin goals
   :header-rows: 1

   * - Row
     - Bench
     - Statistic
     - Limit
     - Margin goal
   * - a_offset
     - offset
     - mean -/+ 3 sigma
     - -15 to 15 mV
     - -10.5 to 10.5 mV
   * - cm_error_mismatch
     - cm, at 5, 20 and 80 uA
     - mean + 3 sigma
     - at most 50 mV
     - 35 mV
   * - cm_error_signed
     - cm, at 5, 20 and 80 uA
     - mean -/+ 3 sigma
     - -50 to 50 mV
     - -35 to 35 mV
   * - beta_mismatch
     - beta
     - mean -/+ 3 sigma
     - 1.35 to 1.65
     - 1.395 to 1.605
   * - w_offset
     - w_level
     - mean + 3 sigma
     - at most 50 mV
     - 35 mV

Corners
-------

``signoff run`` draws the samples at tt only. ``make mc-corners JOBS=3`` at
commit fe5aa09 ran each row with 40 samples from seed 1 at the two extreme
corners and at the cold crossing. Every figure is within its limit. The table
gives the mean plus 3 sigma of a row with a maximum alone and the span from
mean minus to mean plus 3 sigma of a two-sided row. A figure past its margin
goal is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Row
     - At
     - ss_hot (ss, 125 C, 3.0 V)
     - ff_cold (ff, -40 C, 3.6 V)
     - Cold crossing (ss, -40 C, 3.0 V)
     - Worst corner
   * - cm_error_mismatch (mV)
     - 5 uA
     - 31.58
     - 29.96
     - 28.71
     -
   * - cm_error_mismatch (mV)
     - 20 uA
     - 29.35
     - 29.10
     - 27.98
     -
   * - cm_error_mismatch (mV)
     - 80 uA
     - 28.92
     - 29.28
     - 33.51
     - cold crossing
   * - cm_error_signed (mV)
     - 5 uA
     - -30.12 to +35.38 *
     - -30.24 to +33.89
     - -33.34 to +31.03
     -
   * - cm_error_signed (mV)
     - 20 uA
     - -29.83 to +32.69
     - -29.63 to +32.94
     - -34.10 to +29.19
     -
   * - cm_error_signed (mV)
     - 80 uA
     - -35.02 to +29.54 *
     - -33.05 to +32.24
     - -41.53 to +26.20 *
     - cold crossing
   * - beta_mismatch
     -
     - 1.466 to 1.523
     - 1.439 to 1.514
     - 1.440 to 1.512
     - ff_cold
   * - w_offset (mV)
     -
     - 10.00
     - 11.27
     - 9.80
     - ff_cold
   * - a_offset (mV)
     -
     - -7.90 to +7.66
     - -8.82 to +8.47
     - -8.16 to +7.89
     - ff_cold

The worst corner of a row is the one with the least margin to the row's limit
over all its IBs. The common-mode rows are worst at the cold crossing and
80 uA, where the signed error reaches -41.53 mV, past the goal of 35 mV and
within the limit. The target took 6 min 8 s on 3 cores and 15.0 CPU minutes.

500 samples
-----------

``make mc500 JOBS=4`` at commit c0d1a8e ran each row three ways: with the
CI's 40 samples and seeds at tt, with 500 samples from seed 1 at tt, and with
500 samples from seed 1 at the row's worst corner from the table above. The
CI column is measured in the same target, not copied.

.. list-table::
   :header-rows: 1

   * - Row
     - At
     - CI, 40 at tt
     - 500 at tt
     - Worst corner
     - 500 at the worst corner
     - Goal
   * - cm_error_mismatch (mV)
     - 5 uA
     - 31.69
     - 27.09
     - cold crossing
     - 26.76
     - met
   * - cm_error_mismatch (mV)
     - 20 uA
     - 29.34
     - 25.87
     - cold crossing
     - 26.47
     - met
   * - cm_error_mismatch (mV)
     - 80 uA
     - 27.72
     - 26.48
     - cold crossing
     - 32.27
     - met
   * - cm_error_signed (mV)
     - 5 uA
     - -31.79 to +38.12
     - -28.42 to +32.60
     - cold crossing
     - -31.17 to +29.94
     - met
   * - cm_error_signed (mV)
     - 20 uA
     - -30.97 to +35.70
     - -27.59 to +31.01
     - cold crossing
     - -31.52 to +28.16
     - met
   * - cm_error_signed (mV)
     - 80 uA
     - -34.48 to +32.61
     - -31.15 to +28.91
     - cold crossing
     - -38.07 to +25.22
     - missed
   * - beta_mismatch
     -
     - 1.450 to 1.524
     - 1.449 to 1.525
     - ff_cold
     - 1.434 to 1.518
     - met
   * - w_offset (mV)
     -
     - 9.78
     - 11.61
     - ff_cold
     - 12.17
     - met
   * - a_offset (mV)
     -
     - -9.39 to +8.20
     - -8.50 to +8.81
     - ff_cold
     - -9.02 to +9.36
     - met

Every figure is within its limit. One misses its margin goal: the signed
common-mode error at the cold crossing and 80 uA reads -38.07 mV with 500
samples, against the goal of 35 mV. Its mean there is -6.4 mV, the
systematic error of the cold crossing at 80 uA (-5.73 mV without mismatch),
and its sigma is 10.5 mV. The CI's 40 samples at tt read the signed error
5.5 mV higher at 5 uA than 500 samples do, and w_offset 1.8 mV lower, which
is the spread of a 40-sample draw. The target took 50 min 24 s on 4 cores and
145 CPU minutes, two runs of the cm bench with 500 samples taking 39 and
41 minutes of them.

Variance by device group
------------------------

The kit reads ``mm_ok`` on each instance, and an instance with ``mm_ok=0``
draws no mismatch. ``make mc-split`` writes a copy of the schematic for each
of six device groups with the mismatch of every device outside the group
switched off, and runs each mismatch row on each copy with 200 samples from
seed 1 at tt. A row judged at three IBs runs at its worst IB, which a first
run of the whole schematic at each IB gave as 5 uA for both common-mode rows
(28.71, 27.48 and 27.93 mV for cm_error_mismatch, and 33.4, 31.79 and
32.25 mV for cm_error_signed, at 5, 20 and 80 uA). Each sigma is a sixth of
the span that signoff gives, its mean minus to plus 3 sigma. The figures
below come from ``.venv/bin/python -m grismo.ddga.variance -j 4 --ib 5u`` at
commit a3a94b2, after ``make mc-split JOBS=4`` at commit 4ec8c35 had found the
worst IB and then stopped on a w_offset figure that signoff took for one
without its prefix, which the bench's ``as_printed`` now settles.

.. list-table:: Share of each row's variance, in percent
   :header-rows: 1

   * - Group
     - cm_error_signed, 5 uA
     - cm_error_mismatch, 5 uA
     - beta_mismatch
     - w_offset
     - a_offset
   * - NMOS diode and tail
     - 22.1
     - 21.3
     - 71.7
     - 2.9
     - 0.0
   * - Flip branch and its cascode
     - 44.4
     - 44.9
     - 13.1
     - 7.4
     - 0.0
   * - PMOS mirror
     - 5.4
     - 8.8
     - 2.6
     - 0.9
     - 0.0
   * - Steering pair and its cascode
     - 3.2
     - 6.3
     - 1.0
     - 0.5
     - 0.0
   * - FCS pairs
     - 0.0
     - 0.0
     - 6.1
     - 88.9
     - 104.1
   * - Sense amplifier
     - 11.4
     - 12.5
     - 0.0
     - 0.0
     - not in ``fcs_a``
   * - Sum of the groups
     - 86.6
     - 93.7
     - 94.6
     - 100.5
     - 104.1
   * - Whole, sigma
     - 10.46 mV
     - 6.86 mV
     - 0.0133
     - 2.52 mV
     - 2.89 mV

A device takes other draws in each copy, so the sum of the groups meets the
whole only within the sampling error of about 10 % on each variance at
200 samples. The flip branch with its cascode and the NMOS diode and tail
carry two thirds of the common-mode rows' variance, and the NMOS mirror
carries most of beta_mismatch. The pairs alone set a_offset and most of
w_offset. The copy with every device's mismatch off spread by 3e-13 mV of
solver noise at most. The
run took 36 min 37 s on 4 cores and 139 CPU minutes.

Crossings
---------

``make crossings`` runs the DDGA's cm bench once at each of the four
crossings, without samples. *Crossings*, section DDGA, gives the figures.
Every cm_error figure is within its limit, the largest 5.73 mV at ss, -40 C,
3.0 V and 80 uA. The mismatch rows were not run at the crossings, apart from
the cold crossing of ``make mc-corners`` above.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Target
     - Cores
     - Wall time
     - CPU time
   * - ``make mc-corners``
     - 3
     - 6 min 8 s
     - 15.0 min
   * - ``make mc500``
     - 4
     - 50 min 24 s
     - 145 min
   * - Variance split
     - 4
     - 36 min 37 s
     - 139 min
   * - ``make crossings``, the DDGA's part
     - 2
     - 13 s
     - 21 s

After the margin study
----------------------

The margin study of *Sizing of the FCS cell and the common-mode loop*
widened the NMOS mirror units to 40 / 2 um and the steering pair to
14 / 0.5 um at commit 4c88bfb. ``make mc-corners JOBS=6`` and ``make mc500
JOBS=8`` ran again at commits 4c88bfb and e60e004, with the same seeds. The
runs of ``make mc500`` now go one at a time on every core.

.. list-table:: 40 samples at the corners, after
   :header-rows: 1

   * - Row
     - At
     - ss_hot
     - ff_cold
     - Cold crossing
   * - cm_error_mismatch (mV)
     - 5 / 20 / 80 uA
     - 26.74 / 25.52 / 25.10
     - 25.76 / 25.49 / 25.38
     - 24.28 / 24.00 / 28.56
   * - cm_error_signed (mV)
     - 80 uA
     - -30.84 to +25.61
     - -27.90 to +28.31
     - -35.62 to +22.69 *
   * - beta_mismatch
     -
     - 1.468 to 1.519
     - 1.440 to 1.508
     - 1.441 to 1.506
   * - w_offset (mV)
     -
     - 9.81
     - 11.23
     - 9.72
   * - a_offset (mV)
     -
     - -7.90 to +7.66
     - -8.82 to +8.47
     - -8.16 to +7.89

.. list-table:: 500 samples, before and after
   :header-rows: 1

   * - Row
     - At
     - 500 at tt, before
     - 500 at tt, after
     - 500 at the worst corner, before
     - 500 at the worst corner, after
   * - cm_error_mismatch (mV)
     - 80 uA
     - 26.48
     - 22.99
     - 32.27
     - 27.89
   * - cm_error_signed (mV)
     - 5 uA
     - -28.42 to +32.60
     - -23.64 to +27.86
     - -31.17 to +29.94
     - -26.63 to +25.69
   * - cm_error_signed (mV)
     - 80 uA
     - -31.15 to +28.91
     - -26.85 to +25.62
     - -38.07 to +25.22
     - -32.98 to +22.00
   * - beta_mismatch
     -
     - 1.449 to 1.525
     - 1.451 to 1.520
     - 1.434 to 1.518
     - 1.435 to 1.512
   * - w_offset (mV)
     -
     - 11.61
     - 11.51
     - 12.17
     - 12.09
   * - a_offset (mV)
     -
     - -8.50 to +8.81
     - -8.50 to +8.81
     - -9.02 to +9.36
     - -9.02 to +9.36

Every row now keeps its margin goal with 500 samples, at tt and at its worst
corner. The signed error at the cold crossing and 80 uA reads -32.98 mV, 6 %
inside the goal of 35 mV. The 40-sample draw at that corner still reads
-35.62 mV, past the goal, which is the spread of a 40-sample sigma. a_offset
did not move, since the pairs are unchanged. The sizing's estimate at the
cold crossing and 80 uA, 29.3 mV, lies within 5 % of cm_error_mismatch and
11 % of the signed error with 500 samples, and ``tests/test_sizing.py`` holds
both within 15 %. ``make mc-corners`` took 3 min 2 s on 6 cores and 15.9 CPU
minutes, and ``make mc500`` 21 min 56 s on 8 cores and 134 CPU minutes, while
``make sizing-search`` ran on two more cores.

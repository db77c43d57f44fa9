Crossings
=========

The locked corners move the process, the temperature, the supply and the
passives together. ss_hot is slow, hot and low in supply with worst-case
passives, and ff_cold is fast, cold and high in supply with best-case
passives. The first two crossings take the process of one corner with the
temperature of the other, both at the low supply of 3.0 V. The other two take
the passives of one corner with the process, temperature and supply of the
other.
The corners are not closed until the shortest bench of each block has run
once at the crossings. They are run outside CI by ``make crossings``, for the
primitives and for the DDGA.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 14 14 8

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Passives (res and cap)
     - Primitives' benches
     - DDGA bench
   * - ``ss_cold``
     - ss
     - -40 C
     - 3.0 V
     - wcs, as ss_hot
     - pair, mirror, array, cap
     - cm
   * - ``ff_hot``
     - ff
     - 125 C
     - 3.0 V
     - bcs, as ff_cold
     - pair, mirror, array, cap
     - cm
   * - ``ss_hot_bcs``
     - ss
     - 125 C
     - 3.0 V
     - bcs
     - cap
     - cm
   * - ``ff_cold_wcs``
     - ff
     - -40 C
     - 3.6 V
     - wcs
     - cap
     - cm

Each primitive's bench measures the three sizes of its cell in one run, on the
netlists that Magic extracts from the built layouts, as ``signoff run`` does.
The pair, mirror and array benches are not run with the passives opposite,
because their extracted netlists hold the wiring as plain resistors and
capacitors, which the kit's res and cap corners do not reach.

The DDGA has no layout yet, so its crossings run on its schematic, and its
figures do not stand for the extracted DDGA. Its cm bench is a DC run of three
input points at each IB of 5, 20 and 80 uA. The runs of both blocks leave out
the mismatch samples.

Running the crossings
---------------------

You run every crossing of both blocks with ``make crossings``. It builds the
views and runs ``python -m grismo.crossings`` in the project's environment,
which calls ``signoff sim`` once a crossing and block on ``JOBS`` cores
(``-j``, 4 when the module is run alone), with each ngspice run on one thread.
``--block primitives`` or ``--block ddga`` runs one block alone. It prints
signoff's output as each crossing ends, with its time and the CPU time of its
runs, then one line a figure with the netlist that it came from and its limit,
and exits non-zero when a figure misses its limit or a run fails. A missing or
unreadable ``values.csv``, a figure that is no number, a wrong count of
figures, or a figure at another corner, IB or netlist counts as a failed run.
A primitive's figure must come from the extracted netlist, and a DDGA figure
from the schematic.

The limits are read from the locked files ``signoff/primitives.limits.toml``
and ``signoff/ddga.limits.toml``. Each locked row is judged on the absolute
value of its figure, and a row with IBs in the locked file at each of them.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 14

   * - Row
     - Limit
     - Bench figure
     - Netlist
   * - pair_offset
     - 100 uV
     - ``pair.offset_uv``
     - extracted
   * - mirror_error
     - 1 %
     - ``mirror.error_pct``
     - extracted
   * - array_spread
     - 1 %
     - ``array.spread_pct``
     - extracted
   * - cap_ratio
     - 1 %
     - ``cap.ratio_error_pct``
     - extracted
   * - cm_error, at IB = 5, 20 and 80 uA
     - 50 mV
     - ``cm.cm_error_mv``
     - schematic

The DDGA's rows cm_error_mismatch and cm_error_signed sample mismatch, and
are not run at the crossings.

The first two crossings are the locked corners moved by ``--at``, for example
``signoff sim signoff/primitives.toml pair --corner ss_hot --at temp=-40``.
``--at`` sets only the supply, the temperature and the deck's parameters. The
passives come from the corner, so the two crossings with passives opposite to
the transistors use the corners ``ss_hot_bcs`` and ``ff_cold_wcs``. For the
primitives they are in ``signoff/crossings.toml``, which includes
``signoff/primitives.toml``. For the DDGA they are in
``signoff/ddga_crossings.toml``, which includes ``signoff/ddga.toml`` and runs
with ``--schematic``. Each file adds the two corners and nothing else, and
with them the locked limits of its block. Both files give the two corners the
same process, temperature and supply as the locked corner whose process they
keep, so that against ss_hot and ff_cold only the passives move, and both
blocks meet the same four crossings. The conditions that the module prints
for each crossing are read from its configuration. ``signoff validate`` passes
on both files and ``signoff lock`` passes with them. CI runs ``signoff run``
on ``signoff/primitives.toml`` and ``signoff/ddga.toml``, which do not read
them.

Each run leaves signoff's output in ``build/crossings/CROSSING.log`` for the
primitives and ``build/crossings/ddga/CROSSING.log`` for the DDGA, and its
decks, logs and ``spec/values.csv`` in the folder of the same name.

The tests in ``tests/test_crossings.py`` run the module with a stand-in for
``signoff`` that writes ``values.csv`` as signoff does, and read hand-made
values from ``tests/cases/crossings/``. They take a figure at each limit and
just past it with either sign, a worst of two unequal figures in both orders,
a DDGA figure on the schematic and one on the layout, a primitive's figure on
the schematic, and missing, repeated, reordered, garbled and infinite values,
which must fail. They also check that the rows and limits are those of the
locked files, and that the four crossings read from both configurations are
the ones in the first table.

Primitives
----------

These figures come from ``make crossings JOBS=6`` at commit ee1a54b. Every
figure met its limit, and the run exited with 0. The last column is the worst
figure over the locked corners that the README gives under Results, from
``signoff run signoff/primitives.toml`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 14 12 7 9 9 9 9 14

   * - Cell
     - Row
     - Limit
     - ss_cold
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
     - Worst locked corner
   * - ``diffpair_n_s``
     - pair_offset
     - 100 uV
     - 0.959 uV
     - 0.960 uV
     - not run
     - not run
     - 0.974 uV at ss_hot
   * - ``diffpair_n_m``
     - pair_offset
     - 100 uV
     - 0.037 uV
     - 0.040 uV
     - not run
     - not run
     - 0.040 uV at ff_cold
   * - ``diffpair_n_l``
     - pair_offset
     - 100 uV
     - 0.00004 uV
     - 0.00004 uV
     - not run
     - not run
     - 0.00004 uV at ff_cold
   * - ``mirror_n_s``
     - mirror_error
     - 1 %
     - 0.0051 %
     - 0.0040 %
     - not run
     - not run
     - 0.0053 % at ff_cold
   * - ``mirror_n_m``
     - mirror_error
     - 1 %
     - 0.0025 %
     - 0.0019 %
     - not run
     - not run
     - 0.0026 % at ff_cold
   * - ``mirror_n_l``
     - mirror_error
     - 1 %
     - 0.0061 %
     - 0.0048 %
     - not run
     - not run
     - 0.0064 % at ff_cold
   * - ``mosarray_p_s``
     - array_spread
     - 1 %
     - 0.0000024 %
     - 0.0000019 %
     - not run
     - not run
     - 0.0000025 % at ff_cold
   * - ``mosarray_p_m``
     - array_spread
     - 1 %
     - 0.0042 %
     - 0.0033 %
     - not run
     - not run
     - 0.0044 % at ff_cold
   * - ``mosarray_p_l``
     - array_spread
     - 1 %
     - 0.000022 %
     - 0.000020 %
     - not run
     - not run
     - 0.000023 % at ff_cold
   * - ``capmim_s``
     - cap_ratio
     - 1 %
     - 0.0198 %
     - 0.0239 %
     - 0.0239 %
     - 0.0198 %
     - 0.0239 % at ff_cold
   * - ``capmim_m``
     - cap_ratio
     - 1 %
     - 0.00503 %
     - 0.00610 %
     - 0.00610 %
     - 0.00503 %
     - 0.0061 % at ff_cold
   * - ``capmim_l``
     - cap_ratio
     - 1 %
     - 0.00226 %
     - 0.00274 %
     - 0.00274 %
     - 0.00226 %
     - 0.0027 % at ff_cold

Every figure met its limit, so no row or pending entry was added. None lies
above the worst locked-corner figure of its cell.

The ratio error of the capacitor arrays followed the passives alone.
``ss_cold`` and ``ff_cold_wcs`` both gave 0.0197995 % for ``capmim_s``, and
``ff_hot`` and ``ss_hot_bcs`` both gave 0.0238923 %, the figures of ss_hot and
ff_cold. The arrays hold no transistor, and their figures moved with neither
the temperature nor the supply. An earlier run at commit c8acd4a, on the
layouts of the pair, mirror and array before commit 48ce388, also met every
limit.

DDGA
----

These figures come from ``python -m grismo.crossings --block ddga -j 2``, run
in the project's environment at commit 8054bf3, on the committed schematic
``cells/ddga.spice``. The DDGA has no layout yet, so they are the schematic's
and not the extracted DDGA's. Every figure met its limit, and the run exited
with 0. The last column is the worst figure over the five locked corners at
each IB, from ``signoff sim signoff/ddga.toml cm --samples 0 --schematic -j 2``
at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 7 9 9 9 9 14

   * - IB
     - Row
     - Limit
     - ss_cold
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
     - Worst locked corner
   * - 5 uA
     - cm_error
     - 50 mV
     - 0.512 mV
     - 5.693 mV
     - 4.018 mV
     - 3.236 mV
     - 4.018 mV at ss_hot
   * - 20 uA
     - cm_error
     - 50 mV
     - 1.053 mV
     - 5.114 mV
     - 2.975 mV
     - 3.120 mV
     - 3.120 mV at ff_cold
   * - 80 uA
     - cm_error
     - 50 mV
     - 5.733 mV
     - 2.514 mV
     - 0.799 mV
     - 1.461 mV
     - 1.461 mV at ff_cold

Each crossing is one ``signoff sim`` call of three ngspice runs. The CPU time
below is that of the call and its runs, as the module prints it. The four
crossings took 13 s on two cores.

.. list-table::
   :header-rows: 1
   :widths: 14 10

   * - Crossing
     - CPU time
   * - ``ss_cold``
     - 5.9 s
   * - ``ff_hot``
     - 4.8 s
   * - ``ss_hot_bcs``
     - 4.2 s
   * - ``ff_cold_wcs``
     - 6.0 s
   * - All four
     - 21.0 s

Every figure met its limit, so no row or pending entry was added. The worst,
5.73 mV at ss_cold and 80 uA, is 11.5 % of the limit. ff_hot lies above the
worst locked corner at every IB, and ss_cold at 80 uA. At 80 uA ss_cold gave
5.73 mV against 1.46 mV at ff_cold, and at 5 uA ff_hot gave 5.69 mV against
4.02 mV at ss_hot.

The two crossings with passives opposite gave the figures of ss_hot and
ff_cold to all six digits that signoff writes. The DDGA's schematic holds MOS
devices only, and the bench's resistors and capacitors are ideal, so the kit's
res and cap corners reach nothing in the run. These two crossings can differ
from the locked corners only once the DDGA's netlist holds the kit's
resistors or capacitors.

In each of the 12 runs ngspice warned of a singular matrix on its first
Newton attempt with the KLU solver that ``signoff/ddga.toml`` sets, and
converged by gmin stepping. The 15 runs at the locked corners did the same.
The four crossings were run once more from a copy of the configurations
without the ``[spice]`` options, with ngspice's default solver. Those runs
gave no such warning, also converged by gmin stepping, and gave the same
figures to six digits.

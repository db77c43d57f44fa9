Crossings of the primitives
===========================

The locked corners move the process, the temperature, the supply and the
passives together. ss_hot is slow, hot and low in supply with worst-case
passives, and ff_cold is fast, cold and high in supply with best-case
passives. The first two crossings take the process of one corner with the
temperature of the other, both at the low supply of 3.0 V. The other two take
the passives of one corner with the process, temperature and supply of the
other.
The corners are not closed until the benches of the locked rows have run
once at the crossings. They are run outside CI by ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 14 14

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Passives (res and cap)
     - Benches
   * - ``ss_cold``
     - ss
     - -40 C
     - 3.0 V
     - wcs, as ss_hot
     - pair, mirror, array, cap
   * - ``ff_hot``
     - ff
     - 125 C
     - 3.0 V
     - bcs, as ff_cold
     - pair, mirror, array, cap
   * - ``ss_hot_bcs``
     - ss
     - 125 C
     - 3.0 V
     - bcs
     - cap
   * - ``ff_cold_wcs``
     - ff
     - -40 C
     - 3.6 V
     - wcs
     - cap

Each bench measures the three sizes of its cell in one run. The runs use the
netlists that Magic extracts from the built layouts, as ``signoff run`` does,
and leave out the mismatch samples. The pair, mirror and array benches are
not run with the passives opposite, because their extracted netlists hold the
wiring as plain resistors and capacitors, which the kit's res and cap corners
do not reach.

Running the crossings
---------------------

You run all four crossings with ``make crossings``. It builds the views and
runs ``python -m grismo.crossings`` in the project's environment, which calls
``signoff sim`` once a crossing on ``JOBS`` cores (``-j``, 4 when the module
is run alone), with each ngspice run on one thread. It prints signoff's
output as each crossing ends, then one line a figure with its limit, and exits
non-zero when a figure misses its limit or a run fails. A missing or
unreadable ``values.csv``, a figure that is no number, a wrong count of
figures, or a figure at another corner or on the schematic counts as a failed
run.

The limits are read from ``signoff/primitives.limits.toml``. Each locked row
is judged on the absolute value of its figure.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30

   * - Row
     - Limit
     - Bench figure
   * - pair_offset
     - 100 uV
     - ``pair.offset_uv``
   * - mirror_error
     - 1 %
     - ``mirror.error_pct``
   * - array_spread
     - 1 %
     - ``array.spread_pct``
   * - cap_ratio
     - 1 %
     - ``cap.ratio_error_pct``

The first two crossings are the locked corners moved by ``--at``, for example
``signoff sim signoff/primitives.toml pair --corner ss_hot --at temp=-40``.
``--at`` sets only the supply, the temperature and the deck's parameters. The
passives come from the corner, so the two crossings with passives opposite to
the transistors use the corners ``ss_hot_bcs`` and ``ff_cold_wcs`` of
``signoff/crossings.toml``. That file includes ``signoff/primitives.toml``,
and with it the locked limits, and adds these two corners and nothing else.
``signoff validate signoff/crossings.toml`` and ``signoff lock`` both pass
with it. CI runs ``signoff run signoff/primitives.toml``, which does not read
the file.

Each run leaves signoff's output in ``build/crossings/CROSSING.log`` and its
decks, logs and ``spec/values.csv`` under ``build/crossings/CROSSING/``.

Results
-------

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

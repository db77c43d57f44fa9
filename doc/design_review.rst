Design review
=============

The plan in *Grismo architecture* was examined once, before any design work, by
three reviewers who had no part in it. They were given only the requirements
and the plan, and each looked for one kind of failure across the whole design.
The kinds were ordinary operation, limits and mode changes, and budgets. Their
figures come from hand analysis and from short ngspice runs with the kit's
thick-oxide models at the level of single devices and single cells. No full
DDGA, CMFB amplifier or extracted netlist was simulated. The plan was changed
as each finding below says, and no requirement was eased.

A second review read the plan and the specification. Its four cases were
found by reading only, and nothing was simulated for them. Three more rounds
followed: a review of the revised DDGA design with single-device runs, and two
passes and a width study of a schematic prototype simulated with the kit's
models. Their findings are numbered 16 to 30, as in *Design review of the
architecture*. Two more rounds read this project's sizing and the changed
plan, and their findings are numbered 31 to 38. A review of step 4 and the
layout order gave findings 39 to 43.

Release 0.1, the primitives, is built. Release 0.2 has the sizing code of
the FCS cell and the common-mode loop (*Sizing of the FCS cell and the
common-mode loop*), the generated netlists of the DDGA, its benches on the
schematic, and a copy of the schematic with each finger its own device. The
sizing's tests in ``tests/test_sizing.py`` cover the parts of findings 16 to
30 that can be judged on single-device tables. The netlist's tests in
``tests/test_ddga_netlist.py`` and ``tests/test_ddga_operating.py`` read its
structure and run its DC operating points in ngspice, and the benches run in
``signoff run signoff/ddga.toml`` on the schematic. The DDGA's layout does not
exist yet, so every finding whose test or run needs it stays
open in ``signoff/pending`` under the rows named in its last column.

Findings of the first review
----------------------------

The severities are those given by the first review.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 7 25 25

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and open rows
   * - 1
     - Sign of cell C
     - Cell C cannot give io = +gmC vz and vw = +beta vz together. With the
       biquad wired as first drawn, with its input on p1 and n1 tied to ``o``,
       the poles lie at +2.7e7 ± j4.68e7 rad/s and the filter is unstable.
     - High
     - Cell C is oriented for vw = +beta vz, and io is read as the current
       into ``o``. The biquad takes its input on n1, and p1 is tied to ``o``
       (*Grismo architecture*, section Benches and the specification).
     - The sign checks of vw / vz and of i(o) in the beta bench, and the pole
       test of the biquad on the model and on transistors. These come with the
       DDGA benches, the biquad cell and the model, none of which is built
       yet. Open as ``ddga:spec:beta``, ``grismo:step:benches``,
       ``grismo:cell:biquad``, ``grismo:stretch:biquad_fn`` and
       ``grismo:view:verilog_a_model``.
   * - 2
     - No DC return at ``o`` in the beta bench
     - At tt vw / vz reads 0.0017 at 1 kHz, 0.136 at 100 kHz and 0.92 at
       1 MHz, with v(o) at 2.33 V. With ``o`` held at vcm it reads 1.235 and
       is flat.
     - High
     - ``o`` is returned to vcm through a 0 V meter, and beta is read at
       100 kHz in the flat band. The datasheet states that ``o`` needs a DC
       return.
     - The beta bench returns ``o`` through a 0 V meter and reads beta at
       100 kHz. ``test_beta_is_flat_from_1_khz_with_o_returned`` in
       ``tests/test_ddga_benches.py`` finds vw / vz flat from 1 kHz with ``o``
       returned and far from flat with it open. The row is open as
       ``ddga:spec:beta`` until the layout is drawn, and the datasheet as
       ``grismo:view:datasheet``.
   * - 3
     - Ideal sources on zp and zn open the CMFB loop
     - The gm tuning ratio reads about 2.5 against a true 6.7, because the
       PMOS tail current no longer follows IBA. In Monte Carlo the ``cmfb``
       line moves by about 0.2 V a sigma.
     - High
     - zp and zn are joined by a 0 V meter, so that the CMFB keeps setting
       their common mode. a_offset is measured on the standalone ``fcs_a``
       cell.
     - The gm bench and the offset bench, with a measure that the level of
       ``cmfb`` in the gm bench moves with IBA. Neither bench nor the FCS cell
       is built yet. Open as ``ddga:spec:gm_tuning_ratio``,
       ``ddga:spec:a_offset``, ``grismo:cell:fcs`` and
       ``grismo:step:benches``.
   * - 4
     - The cm bench leaves the differential mode open loop
     - The differential gain is about 60, so at vd = ±100 mV zp and zn are
       driven into the tails, at 2.566 V and 0.734 V for IB = 20 uA. Both
       sense pairs are then fully steered, and the row passes or fails by
       chance.
     - High
     - A floating resistor between zp and zn is sized for gm R of about 1 at
       each IB. The run fails when abs(v(zp) - v(zn)) exceeds 0.3 V.
     - The cm bench of the DDGA has the resistor (10.57, 4.0 and 1.74 kOhm at
       5, 20 and 80 uA) and voids its run past 0.3 V
       (``test_cm_bench_fails_past_the_swing_guard``). On the schematic the
       z pins stay 67 to 110 mV apart at ±100 mV of input. The row is open
       for the missing layout as ``ddga:spec:cm_error``.
   * - 5
     - CMFB phase margin at IB = 80 uA
     - An 80/0.5 um PMOS tail on ``cmfb`` puts 0.33 pF on the line. A
       diode-loaded sense amplifier on 20 uA then gives about 17 degrees, and
       the plan's pole placement cannot reach 55 degrees.
     - High
     - The PMOS tail is split into a mirrored main part and a trim of one
       eighth on ``cmfb``. The sizing code checks
       R_out² G_s ≤ C_z / (3 gm_trim C_cmfb) at 80 uA, and the sense
       amplifier's current is counted in the supply budget.
     - The plan later replaced this bound with the phase sum of finding 16,
       which ``make sizing`` checks at IB = 5, 20 and 80 uA with the trim
       split as the plan says (14.4 degrees at worst, 75.6 degrees of margin
       with 0.05 pF on ``cmfb``). The cmloop bench probes the schematic at
       79.46 to 80.47 degrees at 80 uA over the five corners, with no wiring.
       The run on the extracted netlist is open as
       ``ddga:spec:cmfb_phase_margin`` and ``grismo:step:extraction``.
   * - 6
     - The gm bench reports twice the cell's gm
     - d(i(zp) - i(zn)) / dvd equals 2 gmA, so a biquad prediction of
       gm / (2 π C) would be off by a factor of 2.
     - Medium
     - gm is taken as i(meter) / vd, with the 0 V meter between zp and zn.
     - ``test_gm_against_the_pair_devices`` in ``tests/test_ddga_benches.py``
       compares the gm bench's figure with (gN + gP) / 2 from the operating
       points of cell A's pair devices in the same run. The row is open as
       ``ddga:spec:gm_tuning_ratio`` until the layout is drawn.
   * - 7
     - Matrix (1) as printed swaps vp2 and vn1
     - A model that follows the printed matrix gives
       iz+ = gmA (vp1 - vp2) - gmB (vn1 - vn2). Driving p1 and n1 alone with
       IBB = 0 does not show the error.
     - Medium
     - The model and the netlist follow the relations in the text of
       *Differential Difference Gain Amplifier (DDGA) and Its Applications*,
       section II, which give iz+ = gmA (vp1 - vn1) - gmB (vp2 - vn2).
     - A model test that drives each input alone with IBA and IBB both
       non-zero and compares sign and size with the transistor netlist. The
       model is not built yet. Open as ``grismo:view:verilog_a_model`` and
       ``grismo:view:model_comparison``.
   * - 8
     - The supply bench counts the bias currents twice
     - When the bias sources hang on vdd, i(vdd) already holds the five bias
       currents, and the plan added 100 uA on top.
     - Medium
     - The figure is i(vdd) alone, with the bias sources fed from vdd.
     - ``test_supply_against_the_branch_currents`` in
       ``tests/test_ddga_benches.py`` holds the supply bench's figure against
       the sum of the branch currents. The row is open as
       ``ddga:spec:supply_current`` until the layout is drawn.
   * - 9
     - The fault M1C at half width is not caught
     - gmC falls by 7.3 to 9.8 % over IB and corners, and beta moves to 1.353
       to 1.395, which lies inside the window of 1.35 to 1.65.
     - Medium
     - None in the circuit, because the design is not resized towards a
       weaker one to catch a fault. The fault is run with finding 2 fixed.
       If it stays inside the window, it is listed as a miss with its
       figures.
     - The ``[[fault]]`` entry runs in every sign-off run. Under it beta stays
       at 1.409 to 1.425 over the five corners on the schematic and at 1.402
       to 1.434 on the finger copy, inside the window, so the fault is a
       listed miss with these figures. The sizing estimates beta under the
       fault at 1.327 to 1.363, outside the window at five corners and inside
       at ss_hot (1.355) and ff_hot (1.363), and
       ``test_m1c_half_width_lowers_beta`` checks the drop. Open as
       ``grismo:fault:m1c_half_width`` and ``ddga:faults:*``.
   * - 10
     - Rewiring ``cmfb`` by name after RC extraction
     - Gates on the ``cmfb__N`` pieces stay tied to the driver through the
       line resistors. The probe is then not the only path, and the margin
       can pass falsely.
     - Medium
     - cmloop breaks the line at the driver's output terminals and counts
       the moved terminals against the schematic. It exits non-zero on a
       mismatch or when nothing was moved.
     - cmloop tests on an RC netlist with the line split into several pieces,
       and on a netlist without a ``cmfb`` net, which must fail, are in
       ``tests/test_cmloop.py``. The RC case splits the line in six pieces
       and moves 5 terminals, whose gate fingers match the schematic's. The
       run on an extracted netlist is open as ``ddga:spec:cmfb_phase_margin``
       and ``grismo:step:extraction``.
   * - 11
     - Layout faults need a rebuild
     - A patch on a generator changes no built GDS unless the fault's
       ``build`` entry rebuilds it, so the fault cannot be caught.
     - Medium
     - Every fault whose patch touches a generator has
       ``build = "make views"``.
     - The ``[[fault]]`` entries, run on every CI run. The three faults of
       the primitives (``ring_segment``, ``finger_off_centroid`` and
       ``pair_spacing``) patch a generator, carry ``build = "make views"``
       and are caught. The faults of the DDGA come with the DDGA. Open as
       ``ddga:faults:*``, ``grismo:fault:m1c_half_width``,
       ``grismo:fault:cmfb_sense_via`` and ``grismo:fault:bias_line_open``.

The fault table in *Grismo architecture*, section Faults, shows no ``build``
entry for the deleted ring segment and the off-centroid finger. Both patch a
generator, and ``make check-geometry`` reads the built cells, so both need
``build = "make views"`` under finding 11. Both entries of
``signoff/primitives.toml`` have it.

Cases of the second review
--------------------------

The cases are numbered 12 to 15, as in *Design review of the architecture*.
Read against *Grismo architecture*, each of them applies to the plan as
written.
The severities are this project's own. The DDGA is not built, so each case is
marked not built yet, and the fifth column gives the rule that the part must
follow when it is built. Cases 12 to 14 need the FCS cell or the CMFB loop and
were not simulated. Case 15 was run on the bare pair ``diffpair_n_s``, the
shortest block that shows it (see *Slope and ratio gm of the small pair*).

.. list-table::
   :header-rows: 1
   :widths: 3 13 28 12 22 22

   * - No.
     - Title
     - Failing case
     - Severity
     - Rule for the part
     - Test or run, and open rows
   * - 12
     - A shared ``cmfb`` line sets the same trim current in every cell
     - With IBA = IBB = 80 uA and IBC = IBD = 5 uA, which the separate bias
       pins allow, the CMFB settles where each trim in A and B gives 20 uA,
       an eighth of the 160 uA tail. The replicas in C and D have the same
       gate voltage and a fixed width, so they also give about 20 uA where
       1.25 uA is needed. C pushes about 9 uA of surplus into w, and D can
       sink at most 10 uA. D is then almost fully steered, w sits far above
       vcm, and beta no longer equals gmC / gmD. The beta row uses one bias
       setting, and no row reads the DC level of w.
     - High, because beta is lost at a bias setting that the ports allow.
     - The trim current of each cell is mirrored from that cell's own IB and
       steered by the CMFB error through a small differential pair. The
       current of the steering pairs is counted in the supply budget.
     - ``test_trim_source_mirrors_its_own_cells_bias`` traces each trim
       source's gate to its own cell's bias pin in the generated netlist, and
       the schematic tests run IBA = IBB = 80 uA with IBC = IBD = 5 uA and the
       reverse at every corner. The beta bench measures beta, and the w level
       bench the DC level of w at those settings. They are open as
       ``ddga:spec:beta``, ``ddga:spec:w_offset`` and ``grismo:step:benches``.
   * - 13
     - The cm error is signed off without mismatch
     - At IB = 20 uA each tail carries 40 uA and its trim 5 uA. If mismatch
       makes the PMOS tails of A and B 6 % too strong, which is half of the
       trim's 12.5 % range, the trims must halve. The sense amplifier's diode
       load then falls from 10 to 5 uA. The two input devices that feed it
       carry 5 uA each with a gm of about 75 uS, so the common-mode error
       reaches about 67 mV. The cm_error row has no mismatch samples and
       passes, although every block must meet the specification over corners
       and mismatch.
     - High, because a specification row fails at a mismatch inside the trim
       range.
     - The cm bench runs with mismatch samples at each IB, and its 3-sigma
       error is held to the 50 mV limit. The tails and the CMFB gain are sized
       to meet it.
     - The sizing prints the 3-sigma budget term by term at IB = 5, 20 and
       80 uA at every corner (32.6 mV at worst), and
       ``test_budget_within_goal_at_each_ib`` holds it within 35 mV at tt.
       The cm bench runs 40 fixed-seed samples at IB = 5, 20 and 80 uA at tt
       in every sign-off run. On the schematic, with the sizes of the margin
       study, ``signoff run signoff/ddga.toml`` at commit 8ecb897 gave a mean
       plus 3 sigma of 26.7, 25.4 and 23.9 mV, and the signed error within
       -29.7 and +32.3 mV at 3 sigma about its mean. ``make mc500`` keeps
       both rows inside 35 mV with 500 samples at tt and at the cold
       crossing (*Monte Carlo of the DDGA*). The rows are open for the
       missing layout as ``ddga:spec:cm_error_mismatch`` and
       ``ddga:spec:cm_error_signed``.
   * - 14
     - Cell D's second output has no stated destination
     - Only the output of D into w is described. The other output needs a
       return near mid-supply for D to load w, and vcm is the obvious choice.
       At IBD = 20 uA gmD is about 0.2 mS, so 100 mV on w sends about 20 uA
       into vcm. The port table calls vcm an input and a reference, and a
       user may feed it from a divider with 10 kohm source resistance. vcm
       then follows w, D's load on w falls to about a third, beta rises well
       above 1.5, and the CMFB reference moves with the signal. Every bench
       drives vcm from an ideal source, so every row passes.
     - Medium, because it needs a vcm source with impedance, which the port
       table neither allows nor forbids.
     - The destination of D's second output is stated. If it is vcm, the port
       table gives the largest current into vcm and the permitted source
       impedance. The DC return of ``o`` (finding 2) also ends at vcm, so its
       current is counted in that figure.
     - The netlist returns D's second output to ``vret``, and the benches
       return ``vret`` through 1 kOhm and meter ``vcm`` at the pin. A ``vcm``
       source with the permitted impedance is not in the benches yet. Open
       as ``grismo:cell:ddga``,
       ``ddga:spec:beta``, ``ddga:spec:cm_error`` and
       ``grismo:view:datasheet``.
   * - 15
     - gm flatness taken from the ratio i / v
     - The gm bench uses i(meter) / (vp1 - vn1) for flatness from -50 to
       +50 mV. A differential pair gives i close to g (v - a v³), so the ratio
       deviates by a v² while the slope di/dv deviates by 3 a v². If the
       slope is 15 % low at 50 mV, the bench reports 5 % and the 10 % row
       passes although the cell should fail. The wide devices chosen for
       headroom and offset move the pairs towards weak inversion, where this
       curvature is largest.
     - Medium, because a stretch row can pass with about a third of the true
       deviation.
     - gm is taken as the slope di/dvd at each point from -50 to +50 mV.
       Flatness is its largest absolute deviation from the value at zero.
     - The gm bench takes the slope di/dvd over -50 to +50 mV at 20 uA from a
       sweep in 2.5 mV steps, and the stretch row gm_flatness reads it in
       every sign-off run, 7.24 % at ff_cold on the schematic. On the bare
       pair at a 20 uA tail the slope
       deviated 3.00 times as far as the ratio at every corner, 9.95 % against
       3.31 % at ff_cold on the extracted netlist, so the case holds. The
       stretch row ``pair_gm_slope`` of the primitives prints the slope
       figure in every sign-off run. The row is open as
       ``grismo:stretch:gm_flatness``.

Findings of the later rounds
----------------------------

Findings 16 to 18 come from a review of the revised design with single-device
and tail-node runs. Findings 19 to 22 come from a schematic prototype of the
FCS cell, the CMFB amplifier and the whole DDGA, findings 23 to 27 from its
second pass at every corner and crossing, and findings 28 to 30 from a study
of its pair width. None of these runs was repeated here. The severities are
those of *Design review of the architecture*. Each sizing test named below is
in ``tests/test_sizing.py`` and runs in ``make test``, and each table named is
printed by ``make sizing``.

.. list-table::
   :header-rows: 1
   :widths: 3 13 26 7 24 27

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and open rows
   * - 16
     - A ratio of 2.5 f_u for each pole lets the phase margin fall below
       55 degrees
     - Two poles at 2.5 f_u leave 50.9 degrees, and a third at 10 f_u leaves
       45.9.
     - High
     - The phase sum of every non-dominant pole stays within 30 degrees at
       the crossover, at 80 uA and 0.2 pF a z pin.
     - ``test_two_poles_at_two_and_a_half_unity_fail`` (50.9 degrees, a sum
       of 39.1) and ``test_two_poles_at_four_unity_pass_short_of_goal``. The
       plan's 55 degrees for two poles at 3.2 f_u is a listed miss (57.8
       degrees with the solved crossover). The cmloop run at 80 uA on the
       extracted netlist is open as ``ddga:spec:cmfb_phase_margin`` and
       ``grismo:step:extraction``.
   * - 17
     - The headroom holds only with the PMOS pair's well on its source
     - With the well on VDD, abs(VGS) is 1.11 V at VSB = 0.6 V and the trim
       stack does not fit.
     - Medium
     - The PMOS pair sits in its own n-well on its tail node, with its own
       ring.
     - The sizing solves the pair with its well on its tail node, and
       ``test_well_on_vdd_loses_pmos_headroom`` finds more than 100 mV lost
       at ss_cold with the well on VDD. ``test_wells_and_cascode_gates`` finds
       the bulk of each PMOS pair device on its tail node in the generated
       netlist.
   * - 18
     - The trim range does not cover the tail mismatch at 5 uA
     - 10 / 2 um and 40 / 2 um mirror units give about 12.8 % at 3 sigma
       against the 12.5 % of t = 1/4.
     - Medium
     - The sizing checks the range against 3 sigma at every IB; 20 / 2 um
       units.
     - ``test_tail_mismatch_past_trim_range_fails`` (12.8 % fails, 12.4 %
       passes) and the tail imbalance table (6.33 % used at worst, ff_cold and
       5 uA). The cm_error_mismatch row at 5 uA is open as
       ``ddga:spec:cm_error_mismatch`` and ``grismo:step:benches``.
   * - 19
     - The flip branch makes a systematic term that the budget left out
     - The flip NMOS at about 2.5 V VDS makes the PMOS tail 8 % strong, the
       trim is used up at ff_cold and 5 uA, and the error is 59.4 mV without
       mismatch.
     - High
     - A flip cascode with its gate on ``vcm``, 20 / 2 um units, and the
       imbalance printed term by term.
     - ``test_uncascoded_flip_at_two_and_a_half_volts_fails_trim`` (the drain
       at 2.47 V asks 13.4 % of the range) and the term-by-term table. On the
       generated schematic at ff_cold and 5 uA, without mismatch, the z common
       mode is +3.2 mV and f is 0.479 (``tests/test_ddga_operating.py``). The
       cm bench is open as ``ddga:spec:cm_error`` and
       ``grismo:step:benches``.
   * - 20
     - A plain diode replica for ``cmref`` does not track ``cmfb``
     - With ``ibcm`` = 20 uA, ``cmref`` carries 6.8 to 7.8 % of the probe
       signal.
     - High
     - ``cmref`` from a copy of a sense input pair with both gates on
       ``vcm``, and ``ibcm`` of about 40 uA.
     - The sizing builds ``cmref`` from the copy, and
       ``test_pmos_half_against_ngspice`` finds its level within 5 mV of
       ngspice at the cold crossing. ``test_cmref_comes_from_the_copy_pair``
       finds the copy in the generated netlist. The cm bench at every corner
       and the cmloop bench's ``cmref`` check are open as ``ddga:spec:cm_error``,
       ``ddga:spec:cmfb_phase_margin`` and ``grismo:step:benches``.
   * - 21
     - A small steering pair drops the trim source out of saturation
     - A 4 / 0.5 um steering pair at 80 uA.
     - Medium
     - The steering pair at the PMOS pair's current density; every device's
       margin printed and failed below 50 mV.
     - ``test_small_steering_pair_drops_trim_source`` at ss_hot and ss_cold
       (-102 and -68 mV with 4 / 0.5 um, 97 and 84 mV with 11 / 0.5 um) and
       the saturation table. On the generated schematic every device keeps at
       least 83.5 mV over VDsat at every corner, crossing and bias point of
       ``test_every_device_in_saturation``, the trim source of cell C at
       ss_cold and 80 uA being the least.
   * - 22
     - The loop figures of the plan were far from the circuit
     - The plan expected 170 to 280 MHz and a sense gain of 5; the prototype
       gave 50 to 72 MHz and about 1.7.
     - Medium
     - The budget and the phase sum come from operating points.
     - The sizing takes the sense gain and the steering gm from operating
       points (``cmfb.loop`` and ``cmfb.budget``), and *Sizing of the FCS
       cell and the common-mode loop* compares them with the prototype on
       its sizes. ``test_mismatch_against_the_error_budget`` runs 40 fixed-seed
       samples of the generated schematic at tt and 20 uA and finds 34.9 mV
       as the mean plus 3 sigma of the z common mode, against the budget's
       28.2 mV (within the factor of 1.5 that the test allows).
       ``test_z_common_mode_against_the_sizing`` compares the systematic part
       at every corner and bias point, and 15 of its 35 cases are listed
       misses: the schematic reads -0.8 to +2.2 mV from the sizing's figure,
       which lies between -4.5 and +3.5 mV. Open as ``grismo:cell:ddga``.
   * - 23
     - The ``cmfb`` line's capacitance costs phase fast
     - 0.05, 0.1 and 0.2 pF leave 68, 64 and 56 degrees at 80 uA.
     - High
     - A 0.05 pF budget for the wiring, in the phase sum.
     - ``test_cmfb_wiring_of_0_2_pf_fails_goal`` (65.4 degrees at tt). The
       sizing loses about 4 degrees for each 0.05 pF. With 0.2 pF added on
       ``cmfb``, cmloop probes 65.85 degrees at tt and 80 uA, and the
       common-mode step overshoots by 4.28 % against the 4.09 % that a
       two-pole loop of that margin gives
       (``test_step_overshoot_against_the_probed_loop``). The cmloop run on the
       extracted netlist is open as ``ddga:spec:cmfb_phase_margin`` and
       ``grismo:step:extraction``.
   * - 24
     - The 5 % rule on ``cmref`` named no frequency
     - ``cmref`` carries 4.8 to 7.0 % of the probe at 100 MHz and up to
       13.5 % near 300 MHz.
     - Medium
     - 5 % of the line's voltage at the crossover; cmloop prints both.
     - cmloop judges 5 % of the line's voltage at the crossover and prints
       the peak up to 1 GHz. With the 14 / 0.5 um steering pair of the
       margin study, the schematic with 16 fF from ``cmfb`` to ``cmref``
       reads 4.06 % and passes, and with 30 fF 6.06 % and fails
       (``tests/test_cmloop.py``). The schematic itself reads 1.6 to 1.8 %
       at the crossover at 80 uA in ``signoff run`` at commit 8ecb897, where
       the 11 / 0.5 um pair read 1.0 to 1.2 %, so a coupling capacitor on
       ``cmfb`` now costs about a third more of the 5 % rule.
   * - 25
     - The i(vcm) test of the beta bench measures the bench
     - The bench's source returns up to 4.9 uA of other currents.
     - Medium
     - The current is metered at the block's ``vcm`` pin.
     - ``test_vcm_pin_carries_no_current`` meters the current at the pin
       in the schematic tests, which is under 1 nA at every point. The beta
       bench meters ``vcm`` at the pin too, and
       ``test_vcm_pin_carries_no_current_in_the_beta_bench`` holds it under
       1 uA. The row is open as ``ddga:spec:beta`` until the layout is drawn.
   * - 26
     - beta_ab_bias could not see the bias of cells A and B
     - With zp forced, beta at 5 and 80 uA equalled the 20 uA value.
     - Medium
     - The row drives ``p1`` with a floating resistor between zp and zn and
       reads the measured vz.
     - The beta_bias bench drives ``p1`` with 4 kOhm between zp and zn and
       reads vw over the measured vz, and
       ``test_beta_ab_bias_reads_a_measured_vz`` finds that vz moves with
       IBA. The row is open as ``ddga:spec:beta_ab_bias`` until the layout is
       drawn.
   * - 27
     - The trim source falls below 50 mV at the cold crossing
     - 53.6 mV without mismatch and 44.1 mV in the worst of 40 samples.
     - Medium
     - The sizing holds 50 mV over the mismatch range.
     - The saturation table takes the 3-sigma range of f and 3 sigma of the
       steering source level (58.6 mV at worst, ss_cold and 80 uA).
       ``test_trim_source_one_millivolt_short_fails``,
       ``test_survey_lowers_trim_margin_by_level`` and
       ``test_pmos_half_against_ngspice``, which agrees with ngspice within
       1 mV. On the prototype's sizes the tables and ngspice give 86 to
       92 mV, and the cause of the prototype's lower figure was not found.
       On the generated schematic without mismatch, the trim source keeps
       83.5 mV at ss_cold and 80 uA with the steering gates forced equal,
       against the sizing's 84.4 mV (``test_trim_source_margin_against_the_sizing``).
       The margin with mismatch in the benches is open as
       ``grismo:step:benches``.
   * - 28
     - The trim source's headroom is set by the ``cmfb`` level
     - Pairs 8 times wider gave only 1.4 mV more.
     - Medium
     - The sense amplifier's diode loads set the level.
     - ``test_trim_margin_follows_load_length`` (more than 20 mV from 0.8 to
       1 um at ss_cold). The sizing lowered the steering source instead, with
       the 11 / 0.5 um steering pair and the dump cascode, which keeps the
       line's pole high.
   * - 29
     - The flip cascode must scale with the NMOS pair
     - With pairs 8 times wider and the cascode kept, the error reached
       51.5 mV.
     - Medium
     - The cascode at the NMOS pair's current density.
     - ``test_cascode_at_pair_density_cancels_flip_term``,
       ``test_quarter_density_cascode_raises_systematic_term`` and
       ``test_kept_cascode_with_wide_pairs_raises_cm_error`` (22.4 mV kept,
       16.0 mV scaled). That a quarter density uses up the trim range is a
       listed miss: the sizing finds 6.7 % of 12.5 %.
   * - 30
     - Wider pairs trade gm flatness for gm per current
     - 8 times wider pairs: 0.87 mS/mA but 23.9 % of flatness at tt.
     - Medium
     - The pair width is chosen to meet every stretch row.
     - The pair-width table (8 / 0.5 um is the widest within 8.3 % of
       flatness), ``test_wider_pairs_fail_flatness`` and
       ``test_pair_width_picks_widest_within_goals``. The gm bench's
       flatness is open as ``grismo:stretch:gm_flatness`` and
       ``grismo:step:benches``.

The sizing also found a case that the rounds above did not name: the
steering pair's device to ``vss`` needed a cascode.
*Design review of the architecture* took it up as finding 31, and the plan
now carries the cascode.

Findings of the last two rounds
-------------------------------

Findings 31 to 33 come from a reading of this project's sizing against the
plan, and findings 34 to 38 from a reading of the changed plan with a
prototype at the project's sizes. Neither run was repeated here. The
severities are those of *Design review of the architecture*. The netlist tests
named below are in ``tests/test_ddga_netlist.py`` and
``tests/test_ddga_operating.py``, and run in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 3 13 26 7 24 27

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and open rows
   * - 31
     - The steering pair's dumping device needs a cascode
     - Without it, the device to ``vss`` carries more at equal gates
       (f = 0.472), and the loop's step is worth -15.2 mV of common-mode
       error at the cold crossing and 80 uA.
     - Medium
     - A PMOS cascode with its gate on ``vcm`` at the PMOS pair's current
       density, in its own well on its source.
     - ``test_dump_cascode_cancels_steering_step`` in the sizing.
       ``test_wells_and_cascode_gates`` finds the cascode in the generated
       netlist, and ``test_equal_gates_split_the_trim_in_half`` finds f of
       0.4997 to 0.4999 in every cell at the cold crossing and at tt, at
       80 uA with the steering gates forced equal. The cm bench is open as
       ``ddga:spec:cm_error`` and ``grismo:step:benches``.
   * - 32
     - The trim source's margin differed by 35 mV between the sizing and the
       prototype
     - The sizing gave 84 to 92 mV at the cold crossing and 80 uA, and the
       prototype 53.6 mV.
     - Medium
     - The prototype's 20 / 2 um PMOS unit runs the trim source at twice the
       current density of the project's 40 / 2 um unit.
     - ``test_trim_source_on_the_prototype_sizes_against_the_prototype`` in
       ``tests/test_sizing_report.py`` runs the sizing on the prototype's
       whole set of sizes, its 20 / 2 um PMOS unit included, and finds
       55.7 mV against the prototype's 53.6 mV (within 10 mV).
       ``test_pmos_unit_accounts_for_the_prototype_difference`` and
       ``test_prototype_pmos_half_against_ngspice`` cover the cause.
       ``test_trim_source_margin_against_the_sizing`` finds 83.5 mV on the
       generated schematic with the steering gates equal, against the
       sizing's 84.4 mV on the project's sizes.
   * - 33
     - Two expectations of the plan were wrong
     - Two equal poles at 3.2 f_u leave 57.8 degrees, not 55, and a flip
       cascode at a quarter of the pair's density uses 6.7 % of the 12.5 %
       trim range, not all of it.
     - Low
     - The plan states both figures as the sizing computes them.
     - The sizing's two listed misses,
       ``test_two_equal_poles_need_three_point_two_unity_for_55_degrees`` and
       ``test_quarter_density_cascode_fails_trim``, keep their reasons.
   * - 34
     - A matched group written as one instance with m= overstates its
       mismatch (cause struck by finding 40)
     - The kit draws its 3 nm length and width offsets once an instance.
       The prototype read a signed 3-sigma common-mode error of 35.5 mV with
       each group as one instance and 24.1 mV with each unit its own.
       Finding 40 shows that these were two draws of one spread. m= shares
       only the length draw, about 0.15 % of a 2 um unit's current against
       1 to 2 % from the threshold.
     - High
     - Every netlist writes each unit of a matched group as its own
       instance.
     - ``test_each_unit_is_its_own_instance`` counts the instances of every
       group against its units, and ``test_only_kit_devices_and_no_multiplier``
       finds no m= in the generated netlists.
       ``test_mismatch_against_the_error_budget`` runs 40 samples of the
       schematic. The cm_error_mismatch row is open as
       ``ddga:spec:cm_error_mismatch``.
   * - 35
     - The ``cmfb`` budget counted no coupling
     - Beside ``cmref`` at 0.21 um, 200 um each way come to about 0.11 pF,
       twice the budget, and about 13 % of the line's voltage on ``cmref``.
     - Medium
     - ``cmfb`` keeps 1.6 um from every other line and never runs beside
       ``cmref``, and the own check counts coupling.
     - Needs the layout and its extraction. Open as
       ``grismo:step:ddga_layout``, ``grismo:step:extraction`` and
       ``ddga:spec:cmfb_phase_margin``.
   * - 36
     - The sense tails as planned can't be placed in common centroid
     - Groups of 4, 5, 5 and 5 units would put three odd groups on the one
       centre unit.
     - Medium
     - 10 / 2 um units, 8 against 10, 10 and 10.
     - ``SenseSizes`` and the generated netlist use 10 / 2 um units, 8 and
       10 a tail (``test_each_unit_is_its_own_instance``). The parameter
       objects refuse odd sense tails and two odd groups in one mirror array
       (``test_odd_sense_tails_are_refused``,
       ``test_two_odd_groups_in_one_array_are_refused``). The ratioed mirror
       array and its geometric check are open as
       ``grismo:step:ddga_layout``.
   * - 37
     - An open bias line of cell A can't break the gm tuning ratio
     - With cell A dead, the gm bench reads cell B alone, whose gm scales
       with IBB as gm does.
     - Medium
     - A project row ``gm_floor``, and bias sources with compliance to
       ``vdd`` in the benches.
     - The project row ``gm_floor`` reads the gm bench at 5 uA in every
       sign-off run. The benches still feed the bias pins from ideal
       sources, and the fault is not built. Open as ``ddga:spec:gm_floor``
       and ``grismo:fault:bias_line_open``.
   * - 38
     - The mean plus 3 sigma of an absolute error understates its 3-sigma
       bound
     - For one set of 40 samples the absolute figure gave 21.6 mV and the
       signed one 24.1 mV.
     - Medium
     - The cm bench also prints the signed error of largest magnitude, held
       within plus and minus 50 mV at 3 sigma about its mean.
     - The cm bench prints ``cm_error_signed_mv``, and the project row
       ``cm_error_signed`` judges it with 40 samples at tt.
       ``test_signed_error_is_the_error_of_largest_magnitude`` in
       ``tests/test_ddga_cm.py`` holds the figure's sign. The row is open as
       ``ddga:spec:cm_error_signed`` until the layout is drawn.

Findings of the review of step 4 and the layout order
-----------------------------------------------------

Findings 39 to 43 come from a review of the netlists and benches at commit
950a6db. It ran them on the schematic and on a copy with each finger its own
instance, drew a new seed, and read the changed parts of the plan. None of its
runs was repeated here except where the last column says so. The severities
are those of *Design review of the architecture*. The tests named below run in
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 3 13 26 7 24 27

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and open rows
   * - 39
     - cmloop can't count its break on an extracted netlist
     - Magic writes each finger as a device and names source and drain by
       geometry, and a row-end dummy can share a drain on ``cmfb``. A count
       of terminals by name fails on both.
     - High
     - Drivers found by topology, dummies taken apart, and the drivers'
       summed width held against the schematic's within 1 %. The finger
       copy is flat and renumbered, with source and drain exchanged on every
       other finger and with the row-end dummies.
     - ``make fingers`` writes the copy (``grismo/ddga/fingers.py``), and
       ``tests/test_ddga_fingers.py`` holds its ports, widths, fingers and
       dummies against the schematic. ``tests/test_cmloop.py`` runs cmloop
       with dummies on ``cmfb``, with source and drain exchanged and with
       one driver finger left off the break (which must fail), and
       ``test_finger_copy_at_every_corner`` runs it on the copy at the five
       corners at 80 uA. The extracted netlist stays open as
       ``grismo:step:extraction``.
   * - 40
     - The common-mode row already sits at its goal, and a flip branch at a
       fraction of IB would push it past
     - At 200 seeds the signed error is 3 x 10.6 + 3.2 = 35.0 mV at 5 uA,
       and the flip branch carries 52 % of its variance.
     - Medium
     - Finding 34's cause struck. The flip current is cut through its
       current density with its gate area kept, and the margin study widens
       the NMOS mirror units at a fixed length before layout.
     - ``make mc-split`` gives the flip branch with its cascode 44 % and the
       NMOS diode and tail 22 % of the signed error's variance at tt and
       5 uA, with 200 samples, and ``make mc500`` put the row at -38.07 mV at
       the cold crossing and 80 uA (*Monte Carlo of the DDGA*). The margin
       study widened the NMOS units to 40 / 2 um and the steering pair to
       14 / 0.5 um, and the row now reads -32.98 mV there with 500 samples.
   * - 41
     - The CI budget was stated two ways, and the extracted target was
       mostly spent
     - On the plan's KLU figures, cm, beta, beta_bias, gm and the three
       faults take about 40 of the 60 CPU minutes before the other benches
       are timed, on a copy with no dummies.
     - Medium
     - One budget of at most 60 minutes on 8 cores. The target of 60 CPU
       minutes covers every bench and fault on a copy with dummies, and
       10 um fingers are the next lever.
     - ``make signoff-fingers`` runs the DDGA sign-off on the finger copy
       with its dummies, and *Sizing of the FCS cell and the common-mode
       loop*, section Sign-off on the finger copy, gives its CPU time bench
       by bench. The sampled decks hold one DDGA instance each
       (``tests/test_bench_instances.py``), and the configuration sets KLU.
   * - 42
     - The 500-sample reference could not be made as written
     - ``make mc500`` ran only the offset bench, so the common-mode rows got
       no reference, and only at tt.
     - Medium
     - ``make mc500`` runs every mismatch row at tt and at each row's worst
       corner from ``make mc-corners``.
     - ``make mc500`` runs every mismatch row with 500 samples at tt and at
       its worst corner from ``make mc-corners`` (*Monte Carlo of the DDGA*).
       ``tests/test_montecarlo.py`` holds the choice of the worst corner and
       the refusals of a bad sample count or seed. After the margin study
       every row keeps its goal with 500 samples.
   * - 43
     - The extraction misses the capacitance of the wells on signal nodes
     - The kit's Magic rules carry no n-well to substrate capacitance, so
       the PMOS tail node and the steering pair's common source lose about
       39 fF, about 1.5 degrees of phase margin at 80 uA.
     - Medium
     - Each signal well's junction capacitance from its drawn area and
       perimeter is added to a copy of the extracted netlist, and cmloop
       runs on it at every corner.
     - Needs the FCS layout. Open as ``grismo:step:ddga_layout`` and
       ``grismo:step:extraction``.

Found while building the primitives
-----------------------------------

The plan draws the DDGA's bias inputs as NMOS diodes in one ``mosarray``, but
its table of primitives gives the array as sg13_hv_pmos only. The array
generator takes either model and draws a p+ ring round NMOS units and an
n-well ring round PMOS units. A 2 x 4 NMOS array of 2 um by 1 um units was
generated once outside the catalogue at commit ec57e78 and passed DRC and LVS
in ``signoff run --only drc,lvs``, with no extraction or bench. Only the PMOS
arrays are signed off in release 0.1, so an NMOS array for the bias bank stays
to be built and signed off with the DDGA, under ``grismo:step:ddga_layout``.

Open
----

Every finding and case above whose test is not built stands in
``signoff/pending`` under the rows named in its table. A row is removed once
nothing fails under it. The rules of the second review's cases enter the
descriptions of the FCS cell, the CMFB amplifier, the port table and the
benches when those parts are built.

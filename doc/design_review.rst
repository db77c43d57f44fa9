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
found by reading only, and nothing was simulated for them.

Release 0.1 is being built at present. Its first three steps hold the flow,
the differential pair, current mirror, MOS array and guard ring primitives
(``diffpair_n_{s,m,l}``, ``mirror_n_{s,m,l}``, ``mosarray_p_{s,m,l}``,
``ring_p_{s,m,l}`` and ``ring_n_{s,m,l}``), the geometric check and the three
planted faults of the primitives. No part of the DDGA exists yet. The test or
run that covers each finding therefore belongs to a later step, except for the
primitives' part of finding 11, and each finding stays open in
``signoff/pending`` under the rows named in its last column.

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
     - The beta bench of the DDGA, with a measure that v(o) lies within 10 mV
       of vcm. The bench is not built yet. Open as ``ddga:spec:beta``,
       ``grismo:step:benches`` and ``grismo:view:datasheet``.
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
     - The cm bench of the DDGA, with that guard as a measure that fails the
       run. The bench is not built yet. Open as ``ddga:spec:cm_error`` and
       ``grismo:step:benches``.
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
     - A sizing test of the bound, and the cmloop run at IB = 80 uA on the
       extracted netlist. The sizing code, the DDGA layout and its extraction
       are not built yet. Open as ``grismo:step:gmid_sizing``,
       ``ddga:spec:cmfb_phase_margin`` and ``grismo:step:extraction``.
   * - 6
     - The gm bench reports twice the cell's gm
     - d(i(zp) - i(zn)) / dvd equals 2 gmA, so a biquad prediction of
       gm / (2 π C) would be off by a factor of 2.
     - Medium
     - gm is taken as i(meter) / vd, with the 0 V meter between zp and zn.
     - A test that compares gm with (gN + gP) / 2 from the operating points of
       the devices. It comes with the gm bench, which is not built yet. Open
       as ``ddga:spec:gm_tuning_ratio`` and ``grismo:step:benches``.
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
     - A test against the sum of the branch currents. It comes with the
       supply bench, which is not built yet. Open as
       ``ddga:spec:supply_current`` and ``grismo:step:benches``.
   * - 9
     - The fault M1C at half width is not caught
     - gmC falls by 7.3 to 9.8 % over IB and corners, and beta moves to 1.353
       to 1.395, which lies inside the window of 1.35 to 1.65.
     - Medium
     - None in the circuit, because the design is not resized towards a
       weaker one to catch a fault. The fault is run with finding 2 fixed.
       If it stays inside the window, it is listed as a miss with its
       figures.
     - The ``[[fault]]`` entry, run on every CI run, and a pending row with
       the figures while the fault is not caught. The entry comes with the
       FCS cell, which is not built yet. Open as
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
       and on a netlist without a ``cmfb`` net, which must fail. cmloop is
       not built yet. Open as ``ddga:spec:cmfb_phase_margin``,
       ``grismo:step:benches`` and ``grismo:step:extraction``.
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

The cases are numbered as in *Cases from a second review of the plan*. Read
against *Grismo architecture*, each of them applies to the plan as written.
The severities are this project's own. The DDGA is not built, so each case is
marked not built yet, and the fifth column gives the rule that the part must
follow when it is built. Cases 1 to 3 need the FCS cell or the CMFB loop and
were not simulated. Case 4 was run on the bare pair ``diffpair_n_s``, the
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
   * - 1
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
     - Not built yet. The beta bench measures beta and the DC level of w at
       unequal IBs, such as IBA = IBB = 80 uA with IBC = IBD = 5 uA. Open as
       ``grismo:cell:fcs``, ``ddga:spec:beta`` and ``grismo:step:benches``.
   * - 2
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
     - Not built yet. The cm bench with mismatch samples at IB = 5, 20 and
       80 uA. Open as ``ddga:spec:cm_error``, ``grismo:step:monte_carlo`` and
       ``grismo:step:benches``.
   * - 3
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
     - Not built yet. The beta and cm benches run with vcm fed through the
       permitted source impedance. Open as ``grismo:cell:ddga``,
       ``ddga:spec:beta``, ``ddga:spec:cm_error`` and
       ``grismo:view:datasheet``.
   * - 4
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
     - Not built yet for the DDGA. On the bare pair at a 20 uA tail the slope
       deviated 3.00 times as far as the ratio at every corner, 9.95 % against
       3.31 % at ff_cold on the extracted netlist, so the case holds. The
       stretch row ``pair_gm_slope`` of the primitives prints the slope
       figure in every sign-off run. The flatness measure of the gm bench is
       open as ``grismo:stretch:gm_flatness`` and ``grismo:step:benches``.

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

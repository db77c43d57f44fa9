"""Sizing of the FCS cell and the common-mode loop"""

import shutil
import subprocess
from dataclasses import replace

import pytest

from grismo.sizing import cmfb, fcs, report, search
from grismo.sizing.device import TableError, Tables
from grismo.sizing.fcs import FcsSizes, Size
from grismo.sizing.mismatch import read_kit_constants
from grismo.sizing.tables import KIT_MODELS, SPICEINIT, table_path

CONSTANTS = (7e-3, 4.5e-3)


# Phase sum

def test_two_poles_at_two_and_a_half_unity_fail():
    frequency, total, margin = cmfb.phase_sum(1.0, [2.5, 2.5])
    print(f"sizing: two poles at 2.5 fu, crossover {frequency:.3f} fu, phase sum {total:.1f} deg")
    assert margin == pytest.approx(50.9, abs=0.1)
    assert not cmfb.phase_check(total)


def test_two_poles_at_four_unity_pass_short_of_goal():
    _, total, margin = cmfb.phase_sum(1.0, [4.0, 4.0])
    assert cmfb.phase_check(total)
    assert margin < cmfb.PHASE_MARGIN_GOAL


@pytest.mark.xfail(strict=True, reason="listed miss: the plan's 3.2 fu for 55 degrees takes the crossover at fu "
                   "itself (90 - 2 atan(1 / 3.2) = 55.3); with the crossover solved, as for its 50.9 degrees at "
                   "2.5 fu, two poles at 3.2 fu leave 57.8 degrees")
def test_two_equal_poles_need_three_point_two_unity_for_55_degrees():
    _, _, margin = cmfb.phase_sum(1.0, [3.2, 3.2])
    assert margin == pytest.approx(55.0, abs=0.5)


def test_zero_gives_lead():
    _, alone, _ = cmfb.phase_sum(1.0, [4.0])
    _, with_zero, _ = cmfb.phase_sum(1.0, [4.0], [8.0])
    assert with_zero < alone


def test_phase_sum_refuses_negative_pole():
    with pytest.raises(ValueError):
        cmfb.phase_sum(1.0, [-2.0])


# Limits of the checks, each just past and just inside

def test_headroom_one_millivolt_short_fails():
    assert not fcs.headroom_check(-1e-3)
    assert fcs.headroom_check(1e-3)


def test_tail_mismatch_past_trim_range_fails():
    _, passed = fcs.trim_check(0.0, 0.128, 0.125)
    assert not passed
    _, passed = fcs.trim_check(0.0, 0.124, 0.125)
    assert passed


def test_trim_source_one_millivolt_short_fails():
    device, margin, passed = fcs.saturation_check({"nmos tail": 0.3, "trim source": 0.049})
    assert device == "trim source" and not passed
    _, _, passed = fcs.saturation_check({"nmos tail": 0.3, "trim source": 0.051})
    assert passed


def test_saturation_check_refuses_nothing():
    with pytest.raises(ValueError):
        fcs.saturation_check({})


# Worst picks, unequal values in both orders

@pytest.mark.parametrize("values, pick, key", [
    ({"tt": 1.0, "ss_hot": 2.0}, min, "tt"),
    ({"tt": 2.0, "ss_hot": 1.0}, min, "ss_hot"),
    ({"tt": 1.0, "ss_hot": 2.0}, max, "ss_hot"),
    ({"tt": 2.0, "ss_hot": 1.0}, max, "tt"),
])
def test_worst_picks_either_order(values, pick, key):
    assert fcs.worst(values, pick) == (key, values[key])


def test_worst_refuses_nothing():
    with pytest.raises(ValueError):
        fcs.worst({}, min)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0)])
def test_search_ranks_either_order(first, second):
    def worst(shift):
        return {"phase margin": 75.0 + shift, "cm error": 30e-3, "saturation": 0.06, "supply": 500e-6}
    results = [("first", worst(first), ""), ("second", worst(second), "")]
    best = "first" if first > second else "second"
    assert search.rank(results)[0][0] == best


@pytest.mark.parametrize("name, value", [
    ("phase margin", 71.0), ("cm error", 36e-3), ("saturation", 0.049), ("supply", 570e-6)])
def test_search_least_margin_sees_each_goal(name, value):
    worst = {"phase margin": 75.0, "cm error": 30e-3, "saturation": 0.06, "supply": 500e-6}
    assert search.least_margin(worst) > 0
    worst[name] = value
    assert search.least_margin(worst) < 0


def test_pair_width_picks_widest_within_goals():
    table = {8: (8.3, 7.5e-3, 0.37), 10: (8.4, 6.8e-3, 0.41), 4: (3.9, 10.6e-3, 0.27), 6: (5.6, 9e-3, 0.33)}
    assert fcs.pick_pair_width(table) == 8
    assert fcs.pick_pair_width(dict(reversed(list(table.items())))) == 8
    with pytest.raises(ValueError):
        fcs.pick_pair_width({16: (11.9, 5e-3, 0.49), 4: (3.9, 10.6e-3, 0.27)})


# Tables: missing, garbled, or without what is asked

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="nmos_tt.csv is missing"):
        Tables(tmp_path).point("nmos", "tt", 8, 0.5, 20e-6)


def test_garbled_line_fails(tmp_path):
    text = table_path("nmos", "tt").read_text().splitlines()
    text[10] = text[10].replace(",", ",x", 1)
    (tmp_path / "nmos_tt.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(TableError, match="line 11 is garbled"):
        Tables(tmp_path).point("nmos", "tt", 8, 0.5, 20e-6)


def test_short_line_fails(tmp_path):
    text = table_path("nmos", "tt").read_text().splitlines()
    text[5] = ",".join(text[5].split(",")[:-1])
    (tmp_path / "nmos_tt.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(TableError, match="line 6 is garbled"):
        Tables(tmp_path).point("nmos", "tt", 8, 0.5, 20e-6)


def test_unknown_corner_fails(tables):
    with pytest.raises(TableError, match="'nokit_corner' is not a corner"):
        tables.point("nmos", "nokit_corner", 8, 0.5, 20e-6)


def test_table_without_corner_fails(tmp_path):
    shutil.copy(table_path("nmos", "tt"), tmp_path)
    with pytest.raises(TableError, match="nmos_ss_cold.csv is missing"):
        Tables(tmp_path).point("nmos", "ss_cold", 8, 0.5, 20e-6)


def test_length_not_in_table_fails(tables):
    with pytest.raises(TableError, match="no rows at L = 0.6 um"):
        tables.point("nmos", "tt", 8, 0.6, 20e-6)


def test_report_fails_without_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "Tables", lambda: Tables(tmp_path))
    assert report.main(["fcs"]) == 1


# Cases of the design review

def test_uncascoded_flip_at_two_and_a_half_volts_fails_trim(tables):
    sizes = FcsSizes(cascode=None)
    point = fcs.cell_point(tables, sizes, "ss_hot", 3.0, 5e-6, 1.85)
    systematic = fcs.imbalance(point)
    spread = 3 * fcs.random_imbalance(tables, sizes, "ss_hot", 5e-6, CONSTANTS)
    used, passed = fcs.trim_check(systematic, spread, sizes.trim_fraction / 2)
    print(f"sizing: uncascoded flip drain at {point.nodes['flip drain']:.2f} V, trim used {100 * used:.1f} %")
    assert 2.4 < point.nodes["flip drain"] < 2.6
    assert not passed


def test_cascode_at_pair_density_cancels_flip_term(tables, sizes):
    point = fcs.cell_point(tables, sizes, "ff_cold", 3.6, 5e-6, 2.5)
    assert point.terms["flip branch"] + point.terms["nmos tail"] == pytest.approx(0, abs=1e-4)


def test_quarter_density_cascode_raises_systematic_term(tables, sizes):
    quarter = replace(sizes, cascode=Size(4 * sizes.nmos_pair.w, sizes.nmos_pair.l))
    matched = fcs.imbalance(fcs.cell_point(tables, sizes, "ff_cold", 3.6, 5e-6, 2.5))
    shifted = fcs.imbalance(fcs.cell_point(tables, quarter, "ff_cold", 3.6, 5e-6, 2.5))
    assert shifted > matched + 0.002


@pytest.mark.xfail(strict=True, reason="listed miss: the model gives 6.7 % of the 12.5 % trim range at ff_cold "
                   "and 5 uA with the cascode at a quarter of the pair's density (0.7 % systematic, 6.0 % "
                   "random), so the check passes it; the review expected it to fail")
def test_quarter_density_cascode_fails_trim(tables, sizes):
    quarter = replace(sizes, cascode=Size(4 * sizes.nmos_pair.w, sizes.nmos_pair.l))
    point = fcs.cell_point(tables, quarter, "ff_cold", 3.6, 5e-6, 2.5)
    spread = 3 * fcs.random_imbalance(tables, quarter, "ff_cold", 5e-6, report.design_constants())
    _, passed = fcs.trim_check(fcs.imbalance(point), spread, quarter.trim_fraction / 2)
    assert not passed


def test_kept_cascode_with_wide_pairs_raises_cm_error(tables, sizes, sense):
    wide = fcs.scale_pairs(sizes, 8)
    kept = replace(wide, cascode=sizes.cascode)
    scaled = cmfb.budget(tables, wide, sense, "ss_hot", 3.0, 80e-6, CONSTANTS)
    unscaled = cmfb.budget(tables, kept, sense, "ss_hot", 3.0, 80e-6, CONSTANTS)
    print(f"sizing: pairs 8 times wider, cm error {scaled.total * 1e3:.1f} mV with the cascode scaled, "
          f"{unscaled.total * 1e3:.1f} mV with it kept")
    assert unscaled.total > scaled.total + 5e-3


def test_well_on_vdd_loses_pmos_headroom(tables, sizes):
    _, own = fcs.headroom(tables, sizes, "ss_cold")
    _, shared = fcs.headroom(tables, sizes, "ss_cold", well_on_vdd=True)
    assert shared < own - 0.1


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold"])
def test_small_steering_pair_drops_trim_source(tables, sizes, sense, corner):
    sensed = cmfb.sense_point(tables, sense, corner, 3.0)
    small = replace(sizes, steering=Size(4.0, 0.5))
    point = fcs.cell_point(tables, small, corner, 3.0, 80e-6, sensed.cmref)
    chosen = fcs.cell_point(tables, sizes, corner, 3.0, 80e-6, sensed.cmref)
    print(f"sizing: trim source at {corner} and 80 uA, {point.margins['trim source'] * 1e3:.1f} mV with a 4/0.5 "
          f"steering pair, {chosen.margins['trim source'] * 1e3:.1f} mV with the chosen one")
    assert point.margins["trim source"] < fcs.SATURATION_LIMIT
    assert chosen.margins["trim source"] >= fcs.SATURATION_LIMIT


def test_level_sigma_against_hand_calculation(tables, sizes, sense):
    # Hand figures: 4.5 mV um over sqrt(12 x 0.8) for the load and over sqrt(14 x 0.5) for the steering device
    load, steering = 4.5 / (12 * 0.8) ** 0.5, 4.5 / (14 * 0.5) ** 0.5
    assert (sense.load, sizes.steering) == (Size(12.0, 0.8), Size(14.0, 0.5))

    # Compare the threshold terms alone, with the kit's other terms set to zero
    kit = read_kit_constants()
    threshold_only = replace(kit, nmos=replace(kit.nmos, current_factor=0.0, width=0.0, length=0.0),
                             pmos=replace(kit.pmos, current_factor=0.0, width=0.0, length=0.0))
    sigma = 1e3 * cmfb.level_sigma(tables, sizes, sense, "tt", 3.3, CONSTANTS, threshold_only)
    full = 1e3 * cmfb.level_sigma(tables, sizes, sense, "tt", 3.3, CONSTANTS)
    print(f"sizing: steering source level {sigma:.3f} mV a sigma from the thresholds, {full:.3f} mV with the kit's"
          f" other terms, {(load ** 2 + steering ** 2) ** 0.5:.3f} mV from the load and the steering device alone")
    assert (load ** 2 + steering ** 2) ** 0.5 < sigma < (load ** 2 + steering ** 2) ** 0.5 + 0.5
    assert full > sigma


def test_survey_lowers_trim_margin_by_level(tables, sizes, sense):
    corner = fcs.Corner("ss_cold", 3.0)
    sensed = cmfb.sense_point(tables, sense, corner.name, corner.vdd)
    level = 3 * cmfb.level_sigma(tables, sizes, sense, corner.name, corner.vdd, CONSTANTS)
    least = report.saturation(tables, sizes, sense, corner, CONSTANTS)
    point = fcs.cell_point(tables, sizes, corner.name, corner.vdd, 80e-6, sensed.cmref)
    assert least["trim source"][0] <= point.margins["trim source"] - level
    assert least["bias diode"][0] == pytest.approx(
        min(fcs.cell_point(tables, sizes, corner.name, corner.vdd, ib, sensed.cmref).margins["bias diode"]
            for ib in fcs.IB_POINTS))


def test_trim_margin_follows_load_length(tables, sizes, sense):
    margins = []
    for length in (0.8, 1.0):
        sensed = cmfb.sense_point(tables, replace(sense, load=Size(sense.load.w, length)), "ss_cold", 3.0)
        margins.append(fcs.cell_point(tables, sizes, "ss_cold", 3.0, 80e-6, sensed.cmref).margins["trim source"])
    assert margins[1] > margins[0] + 0.02


def test_cmfb_wiring_of_0_2_pf_fails_goal(tables, sizes, sense):
    budget = cmfb.loop(tables, sizes, sense, "tt", 3.3, 80e-6, wiring=0.2e-12)
    print(f"sizing: 0.2 pF on cmfb, phase margin {budget.phase_margin:.1f} deg at tt and 80 uA")
    assert budget.phase_margin < cmfb.PHASE_MARGIN_GOAL


def test_wider_pairs_fail_flatness(tables, sizes):
    assert fcs.flatness(tables, fcs.scale_pairs(sizes, 2), "ff_cold") > fcs.FLATNESS_LIMIT


def test_m1c_half_width_lowers_beta(tables, sizes):
    ratio = fcs.beta_ratio(tables, sizes)
    nominal = fcs.beta(tables, sizes, "tt", ratio)
    fault = fcs.beta(tables, sizes, "tt", ratio, first_width=sizes.nmos_pair.w / 2)
    assert nominal == pytest.approx(1.5, abs=1e-4)
    assert 0.85 < fault / nominal < 0.95


def test_budget_within_goal_at_each_ib(tables, sizes, sense):
    constants = report.design_constants()
    for ib in fcs.IB_POINTS:
        budget = cmfb.budget(tables, sizes, sense, "tt", 3.3, ib, constants)
        assert budget.total <= cmfb.CM_ERROR_GOAL


def test_report_passes():
    assert report.main([]) == 0


# Second simulation: gm of the pair devices against an ngspice operating point

def run_deck(tmp_path, deck, names):
    """Run one ngspice deck in tmp_path and return the printed values of `names`."""
    (tmp_path / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT_MODELS / "osdi"))
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names:
            values[name.strip()] = float(value)
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {missing}:\n{result.stdout[-2000:]}"
    return values


def operating_point(tmp_path, model, w, l, current, vcm):
    """Return (source voltage, gm) of one device, gate and drain at vcm, its current forced into the source.

    The NMOS bulk is on ground and the PMOS well on its source, as in the FCS cell.
    """
    if model.endswith("nmos"):
        device, source = f"Xm d g s 0 {model} w={w}u l={l}u ng=2", f"Is s 0 {current}"
    else:
        device, source = f"Xm d g s s {model} w={w}u l={l}u ng=2", f"Is top s {current}"
    deck = "\n".join([
        f"* {model} operating point",
        f".lib {KIT_MODELS}/models/cornerMOShv.lib mos_tt",
        ".temp 27",
        "Vtop top 0 3.3",
        f"Vg g 0 {vcm}",
        f"Vd d 0 {vcm}",
        device,
        source,
        ".control",
        "op",
        f"print v(s) @n.xm.n{model}[gm]",
        ".endc",
        ".end",
    ]) + "\n"
    values = run_deck(tmp_path, deck, ["v(s)", f"@n.xm.n{model}[gm]"])
    return values["v(s)"], values[f"@n.xm.n{model}[gm]"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_gm_against_ngspice(tmp_path, tables, sizes, kind):
    vcm = 1.65
    size = sizes.nmos_pair if kind == "nmos" else sizes.pmos_pair
    source, currents = fcs.pair_currents(tables, kind, "tt", size, (vcm, vcm), 40e-6)
    vsb = source if kind == "nmos" else 0.0
    predicted = tables.point(kind, "tt", size.w, size.l, currents[0], vsb).gm
    simulated_source, simulated = operating_point(tmp_path, f"sg13_hv_{kind}", size.w, size.l, 20e-6, vcm)
    print(f"sizing: {kind} {size.w:g}/{size.l:g} at 20 uA, gm {predicted * 1e6:.1f} uS from the tables, "
          f"{simulated * 1e6:.1f} uS from ngspice; source {source:.3f} V and {simulated_source:.3f} V")
    assert predicted == pytest.approx(simulated, rel=0.03)
    assert source == pytest.approx(simulated_source, abs=5e-3)


# Second simulation: the PMOS half of the cell at the cold crossing

def pmos_half(sizes, sense, vdd, vcm, ib, dump):
    """Return the deck of the PMOS half of one cell, with both steering gates on cmref.

    The outputs are held at vcm. cmref comes from a sense load diode on the sense tail current.
    """
    model = "sg13_hv_pmos"
    unit = sizes.pmos_unit

    def device(name, drain, gate, source, size, units=1):
        width = size.w * units
        return f"X{name} {drain} {gate} {source} {source} {model} w={width:g}u l={size.l:g}u ng={max(2, round(width / 5))}"

    lines = [
        "* PMOS half of the FCS cell",
        f".lib {KIT_MODELS}/models/cornerMOShv.lib mos_ss",
        ".temp -40",
        f"Vdd vdd 0 {vdd}",
        f"Vcm vcm 0 {vcm}",
        f"Vout out 0 {vcm}",
        f"Ib pg 0 {ib}",
        f"Isense cmref 0 {sense.tail_current}",
        device("diode", "pg", "pg", "vdd", unit, sizes.pmos_diode_units),
        device("main", "t", "pg", "vdd", unit, sizes.pmos_tail_units),
        device("trim", "s", "pg", "vdd", unit, sizes.trim_units),
        device("steer_tail", "t", "cmref", "s", sizes.steering),
        device("steer_vss", "dump" if dump else "0", "cmref", "s", sizes.steering),
        device("p1", "out", "vcm", "t", sizes.pmos_pair),
        device("p2", "out", "vcm", "t", sizes.pmos_pair),
        device("load", "cmref", "cmref", "vdd", sense.load),
    ]
    if dump:
        lines.append(device("dump", "0", "vcm", "dump", sizes.dump_cascode))
    lines += [
        ".control",
        "op",
        "print v(t) v(s) v(cmref)",
        f"print @n.xtrim.n{model}[vdss] @n.xsteer_tail.n{model}[ids] @n.xsteer_vss.n{model}[ids]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("dump", [True, False])
def test_pmos_half_against_ngspice(tmp_path, tables, sizes, sense, dump):
    model = "sg13_hv_pmos"
    names = ["v(t)", "v(s)", "v(cmref)", f"@n.xtrim.n{model}[vdss]", f"@n.xsteer_tail.n{model}[ids]",
             f"@n.xsteer_vss.n{model}[ids]"]
    chosen = sizes if dump else replace(sizes, dump_cascode=None)
    simulated = run_deck(tmp_path, pmos_half(chosen, sense, 3.0, 1.5, 80e-6, dump), names)
    to_tail, to_vss = simulated[names[4]], simulated[names[5]]
    fraction = to_tail / (to_tail + to_vss)
    margin = 3.0 - simulated["v(s)"] - simulated[names[3]]

    sensed = cmfb.sense_point(tables, sense, "ss_cold", 3.0)
    point = fcs.cell_point(tables, chosen, "ss_cold", 3.0, 80e-6, sensed.cmref, fraction)
    print(f"sizing: PMOS half at ss_cold, 80 uA, dump cascode {dump}: f {fraction:.4f} at equal gates; "
          f"steering source {point.nodes['steering source']:.4f} V from the tables, {simulated['v(s)']:.4f} V "
          f"from ngspice; trim margin {point.margins['trim source'] * 1e3:.1f} and {margin * 1e3:.1f} mV")
    assert sensed.cmref == pytest.approx(simulated["v(cmref)"], abs=5e-3)
    assert point.nodes["pmos tail node"] == pytest.approx(simulated["v(t)"], abs=5e-3)
    assert point.nodes["steering source"] == pytest.approx(simulated["v(s)"], abs=5e-3)
    assert point.margins["trim source"] == pytest.approx(margin, abs=5e-3)

    # Check that equal gates give the share that the tables predict
    assert abs(point.nodes["cmfb"] - sensed.cmref) < 3e-3
    if not dump:
        assert fraction < 0.49


def test_dump_cascode_cancels_steering_step(tables, sizes, sense):
    plain = replace(sizes, dump_cascode=None)
    with_dump = cmfb.budget(tables, sizes, sense, "ss_cold", 3.0, 80e-6, CONSTANTS)
    without = cmfb.budget(tables, plain, sense, "ss_cold", 3.0, 80e-6, CONSTANTS)
    print(f"sizing: systematic cm error at ss_cold and 80 uA, {with_dump.systematic * 1e3:.1f} mV with the "
          f"dump cascode and {without.systematic * 1e3:.1f} mV without")
    assert abs(with_dump.systematic) < 5e-3
    assert abs(without.systematic) > 10e-3


# Margin study

# The 500-sample figures of make mc500 at commit 4c88bfb, at the cold crossing and 80 uA
MC500_CM_ERROR_MISMATCH_MV = 27.89
MC500_CM_ERROR_SIGNED_MV = 32.98
ESTIMATE_TOLERANCE = 0.15


def test_sizes_of_the_margin_study(sizes):
    assert (sizes.nmos_unit, sizes.steering) == (Size(40.0, 2.0), Size(14.0, 0.5))


@pytest.mark.parametrize("name, measured", [("cm_error_mismatch", MC500_CM_ERROR_MISMATCH_MV),
                                            ("cm_error_signed", MC500_CM_ERROR_SIGNED_MV)])
def test_common_mode_estimate_against_500_samples(tables, sizes, sense, name, measured):
    constants = report.design_constants()
    budget = cmfb.budget(tables, sizes, sense, "ss_cold", 3.0, 80e-6, constants)
    sigma = sum(term ** 2 for term in budget.terms.values()) ** 0.5
    estimate = (abs(budget.systematic) + 3 * sigma) * 1e3
    print(f"sizing: {name} at the cold crossing and 80 uA, estimate {estimate:.2f} mV, 500 samples {measured} mV")
    assert estimate == pytest.approx(measured, rel=ESTIMATE_TOLERANCE)

"""The sizing report's rows, and the trim source on the prototype's sizes"""

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from grismo.sizing import cmfb, fcs, report
from grismo.sizing.device import Tables
from grismo.sizing.fcs import FcsSizes, Size

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ddga.limits.toml"

# One check row of the summary: name, value, unit, limit, verdict and margin in fixed columns
ROW = re.compile(r"^  (?P<name>.{30}) (?P<value>.{8}) (?P<unit>.{3}) (?P<limit>.{8}) (?P<verdict>pass  |FAIL  ) "
                 r"(?P<margin>.{19}) ")
MARGIN = re.compile(r"^(?P<margin>0|[+-][0-9.]+)(?: (?P<unit>\S+))?(?:, (?P<share>-?[0-9.]+) %)?$")

_RUN = {}


@pytest.fixture
def printed(capsys):
    """Return (exit status, output) of the whole report on the committed tables, run once a module."""
    if not _RUN:
        status = report.main([])
        _RUN.update(status=status, out=capsys.readouterr().out)
    return _RUN["status"], _RUN["out"]


def check_rows(out):
    """Return {name: row match} of the summary's check rows."""
    lines = out.splitlines()
    start = lines.index("Checks: each figure at its worst corner and IB") + 2
    rows = {}
    for line in lines[start:]:
        if not line:
            break
        match = ROW.match(line)
        assert match, f"not a check row: {line!r}"
        rows[match["name"].strip()] = match
    return rows


def parse_margin(text):
    """Return (margin, unit, share or None) from a printed margin such as '+13.4 mV, 27 %'."""
    match = MARGIN.match(text.strip())
    assert match, f"not a margin: {text!r}"
    share = None if match["share"] is None else float(match["share"])
    return float(match["margin"]), match["unit"] or "", share


# The report on the committed tables

def test_report_passes_and_prints_a_margin_in_each_row(printed):
    status, out = printed
    assert status == 0
    rows = check_rows(out)
    assert len(rows) >= 14
    for name, row in rows.items():
        margin, unit, share = parse_margin(row["margin"])
        value, sign, bound = float(row["value"]), *row["limit"].split()
        bound = float(bound)
        expected = {">=": value - bound, "<=": bound - value, "=": -abs(value - bound)}[sign]
        print(f"sizing: {name}: {row['margin'].strip()}")
        assert unit == row["unit"].strip(), name
        # The value is printed to three digits, the margin from the unrounded value
        assert margin == pytest.approx(expected, abs=0.006 * (abs(value) + abs(margin)) + 1e-9), name
        assert margin >= 0, name
        if bound:
            assert share == pytest.approx(100 * margin / abs(bound), abs=max(0.6, 0.06 * abs(share))), name
        else:
            assert share is None, name


def test_supply_row_is_at_20_ua(printed):
    _, out = printed
    rows = check_rows(out)
    supply = [name for name in rows if name.startswith("supply_current")]
    assert supply == ["supply_current at IB = 20 uA"]


def test_budget_header_labels_f_as_a_fraction(printed):
    _, out = printed
    lines = out.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("Common-mode error budget"))
    title, header = lines[index], lines[index + 1]
    assert "(mV)" not in title
    assert "f, the share of the trim current sent to the tail node (a fraction)" in title
    assert title.endswith("in mV")
    assert header.split()[:3] == ["corner", "IB", "f"]


def test_gm_header_names_one_cell_over_the_block(printed):
    _, out = printed
    title = next(line for line in out.splitlines() if line.startswith("gm and gm flatness"))
    assert "gm/I is one cell's gm over the whole block's supply current" in title


def test_report_ends_with_the_rows_it_does_not_estimate(printed):
    _, out = printed
    assert "every check meets its limit" not in out
    lines = out.rstrip().splitlines()
    assert lines[-4] == "Rows of the specification (signoff/ddga.limits.toml) that the sizing does not estimate"
    assert [line.split()[0] for line in lines[-3:]] == ["beta_mismatch", "vw_bandwidth", "biquad_fn"]


def test_every_specification_row_is_estimated_or_listed(printed):
    _, out = printed
    names = [entry["name"] for entry in tomllib.loads(LIMITS.read_text())["spec"]]
    assert len(names) == len(set(names))
    assert not set(report.SPEC_CHECKS) & set(report.NOT_ESTIMATED)
    assert set(report.SPEC_CHECKS) | set(report.NOT_ESTIMATED) == set(names)
    rows = check_rows(out)
    assert set(report.SPEC_CHECKS.values()) <= set(rows)


def test_part_run_lists_the_rows_it_left_out(capsys, monkeypatch):
    # The checks of one part, without running its tables: the cmfb part's rows are missing
    built = report.Report()
    built.check("gm_tuning_ratio", 5.0, "", ">= 3.0", True)
    assert report.summary(built) == 0
    out = capsys.readouterr().out
    left = [line.split()[0] for line in out.splitlines() if "not in this run" in line]
    assert left == [row for row in report.SPEC_CHECKS if row != "gm_tuning_ratio"]


# Margins past and inside a limit, each way

@pytest.mark.parametrize("name, value, limit, passed, text", [
    ("saturation margin", 49.9, ">= 50", False, "-0.1 mV, -0.2 %"),
    ("saturation margin", 50.1, ">= 50", True, "+0.1 mV, 0.2 %"),
    ("cm_error, no mismatch", 50.1, "<= 50", False, "-0.1 mV, -0.2 %"),
    ("cm_error, no mismatch", 49.9, "<= 50", True, "+0.1 mV, 0.2 %"),
])
def test_margin_sign_each_way(capsys, name, value, limit, passed, text):
    built = report.Report()
    built.check(name, value, "mV", limit, passed)
    status = report.summary(built)
    out = capsys.readouterr().out
    row = check_rows(out)[name]
    assert row["margin"].strip() == text
    margin, _, share = parse_margin(row["margin"])
    assert (margin > 0) == passed and (share > 0) == passed
    assert built.checks[0].margin[0] == pytest.approx(value - 50 if ">" in limit else 50 - value)
    assert status == (0 if passed else 1)
    if not passed:
        assert out.rstrip().splitlines()[-1] == "sizing: FAILED, 1 check(s) miss their limit"


def test_failed_rows_are_counted_with_one_prefix(capsys):
    built = report.Report()
    built.check("saturation margin", 49.9, "mV", ">= 50", False)
    built.check("cm_error, no mismatch", 50.1, "mV", "<= 50", False)
    built.check("phase sum", 14.4, "deg", "<= 30", True)
    assert report.summary(built) == 1
    last = capsys.readouterr().out.rstrip().splitlines()[-1]
    assert last == "sizing: FAILED, 2 check(s) miss their limit"


@pytest.mark.parametrize("value, limit, margin, share", [
    (8.0, "= 8", 0.0, 0.0), (6.0, "= 8", -2.0, -25.0), (0.137, ">= 0", 0.137, None), (-1e-3, ">= 0", -1e-3, None)])
def test_limit_margin_equal_and_zero_limits(value, limit, margin, share):
    assert report.limit_margin(value, limit) == (pytest.approx(margin), share if share is None else pytest.approx(share))


def test_unreadable_limit_is_refused():
    with pytest.raises(ValueError, match="is not '>= x'"):
        report.Report().check("headroom", 1.0, "mV", "at least 0", True)


# A failure of the tables or of the sizes, with one prefix

def test_missing_table_has_one_prefix(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(report, "Tables", lambda: Tables(tmp_path))
    assert report.main(["cmfb"]) == 1
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("sizing: FAILED, device table ")
    assert line.endswith("pmos_tt.csv is missing (run make tables)")
    assert line.count("sizing:") == 1


def test_pair_failure_has_one_prefix(tmp_path, monkeypatch, capsys):
    # The FCS part meets the missing table first in a pair, whose own message it prints
    monkeypatch.setattr(report, "Tables", lambda: Tables(tmp_path))
    assert report.main(["fcs"]) == 1
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("sizing: FAILED, ")
    assert line.count("sizing:") == 1


def test_size_failure_has_one_prefix(monkeypatch, capsys):
    original = fcs.FcsSizes
    monkeypatch.setattr(fcs, "FcsSizes", lambda: original(trim_units=0))
    assert report.main(["fcs"]) == 1
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("sizing: FAILED, trim_units: ")
    assert line.count("sizing:") == 1


# The trim source on the prototype's sizes (design review, finding 32)

# The prototype's trim source at the cold crossing and 80 uA, without mismatch (findings 27 and 32)
PROTOTYPE_TRIM_MARGIN = 53.6e-3


def prototype_sizes():
    """Return (FCS sizes, sense sizes) of the design review's schematic prototype.

    Its pairs, 20/2 um NMOS and PMOS mirror units of 2/4/2 and 8/14/4, an 8/0.5 um flip cascode,
    a 10/0.5 um steering pair and no dump cascode; 40/1 um sense inputs, 12/1 um loads and 40 uA
    a sense tail from ibcm = 40 uA. The prototype's tail units are not given: 10 of 10/2 um against
    10 carry its 40 uA, and only the current reaches the trim source (through cmref).
    """
    sizes = replace(FcsSizes(), nmos_pair=Size(8.0, 0.5), pmos_pair=Size(40.0, 0.5), nmos_unit=Size(20.0, 2.0),
                    pmos_unit=Size(20.0, 2.0), bias_diode_units=2, nmos_tail_units=4, flip_units=2,
                    pmos_diode_units=8, pmos_tail_units=14, trim_units=4, cascode=Size(8.0, 0.5),
                    steering=Size(10.0, 0.5), dump_cascode=None)
    sense = replace(cmfb.SenseSizes(), input=Size(40.0, 1.0), load=Size(12.0, 1.0), tail_unit=Size(10.0, 2.0),
                    tail_units=10, bias_units=10, current=40e-6)
    return sizes, sense


def cold_trim_point(tables, sizes, sense, fraction=0.5):
    """Return the cell's operating point at the cold crossing and 80 uA."""
    sensed = cmfb.sense_point(tables, sense, "ss_cold", 3.0)
    return fcs.cell_point(tables, sizes, "ss_cold", 3.0, 80e-6, sensed.cmref, fraction)


def test_prototype_sizes_are_the_prototypes():
    sizes, sense = prototype_sizes()
    assert sense.tail_current == pytest.approx(40e-6)
    assert sizes.trim_fraction == 0.25
    assert report.supply_current(sizes, sense, 20e-6) == pytest.approx(500e-6)


def test_trim_source_on_the_prototype_sizes_against_the_prototype(tables):
    sizes, sense = prototype_sizes()
    margin = cold_trim_point(tables, sizes, sense).margins["trim source"]
    print(f"sizing: trim source on the prototype's sizes at ss_cold, 3.0 V and 80 uA, f = 1/2: "
          f"{margin * 1e3:.1f} mV, against the prototype's {PROTOTYPE_TRIM_MARGIN * 1e3:.1f} mV")
    assert margin == pytest.approx(PROTOTYPE_TRIM_MARGIN, abs=10e-3)


def test_prototype_sizes_fail_the_saturation_check(tables):
    # Finding 27: the prototype kept 44.1 mV in the worst of 40 samples, short of the 50 mV check
    sizes, sense = prototype_sizes()
    least, where = report.saturation(tables, sizes, sense, fcs.Corner("ss_cold", 3.0),
                                     report.design_constants())["trim source"]
    print(f"sizing: trim source on the prototype's sizes in the saturation check at ss_cold: {least * 1e3:.1f} mV "
          f"({where})")
    assert least < fcs.SATURATION_LIMIT


def test_pmos_unit_accounts_for_the_prototype_difference(tables):
    sizes, sense = prototype_sizes()
    wide = replace(sizes, pmos_unit=Size(40.0, 2.0))
    narrow, kept = cold_trim_point(tables, sizes, sense), cold_trim_point(tables, wide, sense)
    lost = kept.margins["trim source"] - narrow.margins["trim source"]
    vdsat = narrow.devices["trim source"].vdsat - kept.devices["trim source"].vdsat
    print(f"sizing: trim source on the prototype's sizes, {kept.margins['trim source'] * 1e3:.1f} mV with a 40/2 um "
          f"PMOS unit and {narrow.margins['trim source'] * 1e3:.1f} mV with 20/2 um; VDsat {vdsat * 1e3:+.1f} mV, "
          f"steering source {1e3 * (narrow.nodes['steering source'] - kept.nodes['steering source']):+.2f} mV")
    # Twice the current density raises the trim source's VDsat; its drain stays where the steering pair holds it
    assert narrow.nodes["steering source"] == pytest.approx(kept.nodes["steering source"], abs=1e-3)
    assert lost == pytest.approx(vdsat, abs=1e-3)
    assert lost > 30e-3


def test_pmos_unit_barely_moves_the_prototype_cm_error(tables):
    sizes, sense = prototype_sizes()
    constants = report.design_constants()
    figures = {}
    for unit in (Size(40.0, 2.0), Size(20.0, 2.0)):
        chosen = replace(sizes, pmos_unit=unit)
        figures[unit.w] = [cmfb.budget(tables, chosen, sense, corner.name, corner.vdd, ib, constants)
                           for corner in fcs.corners() for ib in fcs.IB_POINTS]
    for width, budgets in figures.items():
        totals = [budget.total * 1e3 for budget in budgets]
        systematic = [budget.systematic * 1e3 for budget in budgets]
        print(f"sizing: prototype's sizes with a {width:g}/2 um PMOS unit: cm error {min(totals):.1f} to "
              f"{max(totals):.1f} mV at 3 sigma, {max(systematic):.1f} to {min(systematic):.1f} mV without mismatch")
    shift = max(max(abs(narrow.total - wide.total), abs(narrow.systematic - wide.systematic))
                for wide, narrow in zip(figures[40.0], figures[20.0]))
    print(f"sizing: the PMOS unit moves the prototype's cm error by at most {shift * 1e3:.2f} mV")
    assert shift < 1.5e-3


def test_prototype_pmos_half_against_ngspice(tmp_path, tables):
    from test_sizing import pmos_half, run_deck

    model = "sg13_hv_pmos"
    sizes, sense = prototype_sizes()
    names = ["v(s)", "v(cmref)", f"@n.xtrim.n{model}[vdss]", f"@n.xsteer_tail.n{model}[ids]",
             f"@n.xsteer_vss.n{model}[ids]"]
    simulated = run_deck(tmp_path, pmos_half(sizes, sense, 3.0, 1.5, 80e-6, dump=False), names)
    to_tail, to_vss = simulated[names[3]], simulated[names[4]]
    fraction = to_tail / (to_tail + to_vss)
    margin = 3.0 - simulated["v(s)"] - simulated[names[2]]
    point = cold_trim_point(tables, sizes, sense, fraction)
    print(f"sizing: PMOS half on the prototype's sizes at ss_cold, 80 uA: f {fraction:.4f} at equal gates; "
          f"trim margin {point.margins['trim source'] * 1e3:.1f} mV from the tables, {margin * 1e3:.1f} mV from ngspice")
    assert point.margins["trim source"] == pytest.approx(margin, abs=5e-3)

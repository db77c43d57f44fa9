"""Mismatch variance split tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cases import variance_cases as cases
from grismo.ddga import variance
from grismo.ddga.variance import GROUPS, NONE, WHOLE, VarianceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "variance"
NETLISTS = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in variance.CELLS}

# Kit MOS lines, counted apart from the module's reader
MOS = re.compile(r"^(X\S+) .*\bsg13_hv_[np]mos\b", re.M)


def dry_run(*arguments):
    """Run `make -n mc-split` in the project's root with only these variables; return (exit, output)."""
    make = shutil.which("make")
    assert make, "make is not on PATH"
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "JOBS", "SAMPLES", "SEED")}
    result = subprocess.run([make, "-n", "--no-print-directory", "-C", str(ROOT), "mc-split", *arguments],
                            env=environment, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# Group coverage

@pytest.mark.parametrize("cell", variance.CELLS)
def test_groups_cover_every_device_of_the_netlist_once(cell):
    found = variance.coverage(NETLISTS[cell], source=cell)
    counted = sorted(MOS.findall(NETLISTS[cell]))
    listed = sorted(name.split("/")[1] for names in found.values() for name in names)
    print(f"variance test: {cell}: {len(listed)} devices in groups, {len(counted)} MOS lines; "
          + ", ".join(f"{key} {len(names)}" for key, names in found.items()))
    assert counted and listed == counted


def test_every_group_holds_a_device_of_the_ddga():
    found = variance.coverage(NETLISTS["ddga"])
    print("variance test: empty groups in ddga: " + (", ".join(key for key, names in found.items() if not names) or "none"))
    assert all(found.values())
    assert len(GROUPS) == 6


@pytest.mark.parametrize("case, device", [("unlisted.spice", "XNBLEED1"), ("lettered.spice", "XM1A"),
                                          ("resistor.spice", "XRBIAS1")])
def test_device_in_no_group_fails(case, device):
    with pytest.raises(VarianceError, match=rf"{device} of fcs \(line \d+\) is in no group") as error:
        variance.coverage((CASES / case).read_text(), source=case)
    print(f"variance test: {case}: {error.value}")


def test_device_in_two_groups_fails():
    with pytest.raises(VarianceError, match=r"XNTAIL1 of fcs \(line \d+\) is in 2 groups: nmos_mirror, sense") as error:
        variance.coverage(NETLISTS["ddga"], cases.OVERLAPPING, "ddga")
    print(f"variance test: overlapping groups: {str(error.value)[:120]}")


def test_group_list_without_the_pairs_fails():
    with pytest.raises(VarianceError, match=r"XM1 of fcs_a \(line \d+\) is in no group"):
        variance.coverage(NETLISTS["fcs_a"], cases.SHORT, "fcs_a")
    print("variance test: the group list without the pairs fails")


def test_device_written_twice_fails():
    with pytest.raises(VarianceError, match="XM1 is written twice in fcs"):
        variance.coverage((CASES / "twice.spice").read_text(), source="twice.spice")
    print("variance test: a device written twice fails")


def test_continuation_lines_and_calls_are_read():
    found = variance.coverage((CASES / "continued.spice").read_text(), source="continued.spice")
    print(f"variance test: continued.spice: {found}")
    assert found == {"nmos_mirror": ["fcs/XNDIODE1"], "flip": ["fcs/XNFLIP1"], "pmos_mirror": [], "steering": [],
                     "pairs": ["fcs/XM1"], "sense": ["cmfb_amplifier/XSENSEZP", "cmfb_amplifier/XTAILP1"]}


# Copies

def changed_lines(original, copy):
    """Return the instances whose line gained mm_ok=0; fail on any other difference."""
    lines, written = original.splitlines(), copy.splitlines()
    assert written[0].startswith("* ") and "written by grismo.ddga.variance" in written[0]
    assert len(written) == len(lines) + 1
    changed = []
    for before, after in zip(lines, written[1:]):
        if before != after:
            assert after == before + " mm_ok=0", (before, after)
            changed.append(before.split()[0])
    return changed


@pytest.mark.parametrize("cell", variance.CELLS)
@pytest.mark.parametrize("copy", [*(group.key for group in GROUPS), WHOLE, NONE])
def test_copy_differs_only_by_mm_ok_outside_its_groups(tmp_path, cell, copy):
    folders = variance.write_copies(tmp_path, [copy])
    written = (folders[copy] / f"{cell}.spice").read_text()
    changed = changed_lines(NETLISTS[cell], written)

    # List the devices outside the copy's groups by their names alone
    prefixes = {"nmos_mirror": ("XNDIODE", "XNTAIL"), "flip": ("XNFLIP", "XNCASCODE"),
                "pmos_mirror": ("XPDIODE", "XPTAIL", "XPTRIM"), "steering": ("XSTEERTAIL", "XSTEERDUMP", "XPCASCODE"),
                "pairs": ("XM",), "sense": ("XSENSE", "XCOPY", "XLOAD", "XTBIAS", "XTAILP", "XTAILN", "XTAILC")}
    kept = {WHOLE: tuple(prefixes), NONE: ()}.get(copy, (copy,))
    outside = [name for name in MOS.findall(NETLISTS[cell])
               if not any(re.fullmatch(prefix + r"[A-Z]*\d*", name) for key in kept for prefix in prefixes[key])]
    print(f"variance test: {copy} copy of {cell}: mm_ok=0 on {len(changed)} of {len(MOS.findall(NETLISTS[cell]))} devices")
    assert changed == outside


def test_continued_device_takes_mm_ok_on_its_last_line():
    text = (CASES / "continued.spice").read_text()
    written = variance.copy_text(text, {"pairs"}, source="continued.spice")
    changed = changed_lines(text, written)
    print(f"variance test: continued.spice, pairs copy: mm_ok=0 after {changed}")
    assert changed == ["+", "+", "XSENSEZP", "+"]
    assert "XM1 outn inp ntail vss sg13_hv_nmos w=8u l=0.5u ng=2\n" in written
    assert "+ ng=4 mm_ok=0\n" in written and "+ cmfb_amplifier\n" in written


def test_device_that_sets_mm_ok_fails():
    with pytest.raises(VarianceError, match="XM1 of fcs sets mm_ok already"):
        variance.copy_text((CASES / "preset.spice").read_text(), {"nmos_mirror"}, source="preset.spice")
    print("variance test: a device that sets mm_ok fails")


def test_unknown_copy_fails(tmp_path):
    with pytest.raises(VarianceError, match="no copy mirror"):
        variance.write_copies(tmp_path, ["mirror"])
    print("variance test: an unknown copy fails")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(VarianceError, match="can't be read"):
        variance.write_copies(tmp_path / "out", [WHOLE], netlists=tmp_path / "missing")
    print("variance test: a missing netlist folder fails")


# Refusals

@pytest.mark.parametrize("option", ["--samples", "--seed"])
@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5", ""])
def test_module_refuses_a_bad_count_or_seed(capsys, option, value):
    with pytest.raises(SystemExit) as code:
        variance.main([f"{option}={value}"])
    printed = capsys.readouterr().err.strip().splitlines()
    print(f"variance test: {option}={value!r}: exit {code.value.code}, {printed}")
    assert code.value.code == 2
    assert len(printed) == 1 and option in printed[0] and "is not a whole number" in printed[0]


@pytest.mark.parametrize("option, value", [("--samples", "1"), ("--samples", "10001"), ("--seed", "100000")])
def test_module_refuses_counts_past_its_bounds(capsys, option, value):
    with pytest.raises(SystemExit):
        variance.main([option, value])
    printed = capsys.readouterr().err
    print(f"variance test: {option} {value}: {printed.strip()}")
    assert option in printed and "is not a whole number from" in printed


@pytest.mark.parametrize("name", ["SAMPLES", "SEED"])
@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5", "2 3", "00"])
def test_make_refuses_a_bad_count_or_seed(name, value):
    code, output = dry_run(f"{name}={value}")
    print(f"variance test: make mc-split {name}={value}: exit {code}, {output.strip().splitlines()[-1]}")
    assert code != 0
    assert f"{name}={value} is not a positive whole number" in output
    assert all(name in line for line in output.strip().splitlines()), output


def test_make_passes_count_seed_and_jobs():
    code, output = dry_run("SAMPLES=3", "SEED=7", "JOBS=2")
    print(f"variance test: make mc-split SAMPLES=3 SEED=7 JOBS=2: exit {code}")
    assert code == 0, output
    assert "-m grismo.ddga.variance -j 2 --samples 3 --seed 7" in output


def test_make_leaves_the_defaults_to_the_module():
    code, output = dry_run("JOBS=1")
    print(f"variance test: make mc-split JOBS=1: exit {code}")
    assert code == 0, output
    assert re.search(r"-m grismo\.ddga\.variance -j 1 *$", output, re.M)


# Reading signoff's figures

def test_spread_of_a_values_file():
    values = variance.read_values(CASES / "values.csv")
    mean, sigma = variance.spread(values, "cm_error_signed", 3, "5u")
    print(f"variance test: cm_error_signed at 5u: mean {mean}, sigma {sigma}")
    assert (mean, sigma) == (pytest.approx(3.0), pytest.approx(11.0))
    assert variance.spread(values, "a_offset", 3) == (pytest.approx(-3.0), pytest.approx(3.0))


@pytest.mark.parametrize("row, samples, ib", [("a_offset", 40, None), ("cm_error_signed", 3, "10u"),
                                              ("cm_error_mismatch", 3, "5u"), ("a_offset", 3, "5u")])
def test_spread_without_its_two_lines_fails(row, samples, ib):
    with pytest.raises(VarianceError, match="not 2"):
        variance.spread(variance.read_values(CASES / "values.csv"), row, samples, ib)
    print(f"variance test: {row}, {samples} samples, ib {ib}: no two lines")


def test_single_line_fails():
    with pytest.raises(VarianceError, match="1 lines of a_offset"):
        variance.spread(variance.read_values(CASES / "single.csv"), "a_offset", 3)
    print("variance test: one line of a row fails")


@pytest.mark.parametrize("case, words", [("header.csv", "header"), ("text.csv", "is not a number"),
                                         ("short.csv", "4 fields"), ("where.csv", "is not 'CORNER"),
                                         ("nan.csv", "not finite"), ("missing.csv", "can't be read")])
def test_garbled_values_file_fails(case, words):
    with pytest.raises(VarianceError, match=re.escape(words)) as error:
        variance.read_values(CASES / case)
    print(f"variance test: {case}: {error.value}")


@pytest.mark.parametrize("order", [("5u", "20u", "80u"), ("80u", "20u", "5u")])
def test_worst_ib_is_the_greatest_magnitude_in_either_order(order):
    found = variance.figures(variance.read_values(CASES / "values.csv"), "cm_error_signed", 3)
    picked = variance.worst_ib({ib: found[ib] for ib in order})
    print(f"variance test: figures {found} in order {order}: worst at {picked}")
    assert found == {"5u": 36.0, "20u": 20.0, "80u": 40.0}
    assert picked == "80u"


@pytest.mark.parametrize("found, worst", [({"5u": 12.0, "80u": 11.0}, "5u"), ({"5u": 11.0, "80u": 12.0}, "80u")])
def test_worst_ib_of_unequal_figures(found, worst):
    print(f"variance test: {found}: worst {variance.worst_ib(found)}")
    assert variance.worst_ib(found) == worst


# Shares and the table

@pytest.mark.parametrize("variances", [{"flip": 9.0, "sense": 1.0}, {"sense": 1.0, "flip": 9.0}])
def test_share_of_unequal_groups_in_either_order(variances):
    found = variance.shares(variances, 12.5)
    print(f"variance test: shares of {variances} against 12.5: {found}")
    assert found == {"flip": pytest.approx(0.72), "sense": pytest.approx(0.08)}


def test_share_without_a_whole_fails():
    with pytest.raises(VarianceError, match="no share"):
        variance.shares({"flip": 1.0}, 0.0)
    print("variance test: a whole of zero variance fails")


def made_results(row, sigmas):
    return {row.name: {"ib": None, "copies": {name: (0.0, sigma) if sigma is not None else None
                                                for name, sigma in sigmas.items()}}}


def test_table_sums_the_groups_against_the_whole():
    row = variance.Row("a_offset", "offset", "fcs_a", "mV", ())
    sigmas = {"nmos_mirror": 1.0, "flip": 2.0, "pmos_mirror": 0.5, "steering": 0.5, "pairs": 4.0, "sense": None,
              WHOLE: 5.0, NONE: 0.0}
    lines = variance.table([row], made_results(row, sigmas), 200, 1)
    print("variance test: table\n" + "\n".join(lines))
    total = 1.0 + 4.0 + 0.25 + 0.25 + 16.0
    assert f"| Sum of the groups | {math.sqrt(total):.4g} | {total:.4g} | {100 * total / 25:.1f} % |" in lines
    assert "| Flip branch and its cascode | 2 | 4 | 16.0 % |" in lines
    assert "| Sense amplifier's inputs, loads and tails | none in fcs_a | 0 | 0 % |" in lines
    assert "| Whole | 5 | 25 | 100 % |" in lines
    assert any("about 10 % of each variance at 200 samples" in line for line in lines)


@pytest.mark.parametrize("none, faults", [(0.99e-6, 0), (1.01e-6, 1)])
def test_copy_without_mismatch_must_not_spread(none, faults):
    row = variance.Row("a_offset", "offset", "fcs_a", "mV", ())
    found = variance.check_none(made_results(row, {"pairs": 1.0, NONE: none}))
    print(f"variance test: none at {none} of the pairs' sigma: {found}")
    assert len(found) == faults


def test_copy_without_mismatch_alone_fails():
    row = variance.Row("a_offset", "offset", "fcs_a", "mV", ())
    found = variance.check_none(made_results(row, {NONE: 0.0}))
    print(f"variance test: none alone: {found}")
    assert found and "nothing to be compared with" in found[0]


def test_refused_samples_count_as_zero_only_without_mismatch():
    row = variance.Row("cm_error_signed", "cm", "ddga", "mV", ("5u", "20u", "80u"))
    printed = ["row cm_error_signed, not measured: all 3 samples at tt ib=5u gave the same, so nothing shows that "
               "mismatch acts"]
    outcome = ([], printed, "values.csv")
    assert variance.row_spread(outcome, row, 3, "5u", NONE) == (None, 0.0)
    with pytest.raises(VarianceError, match="gave the same"):
        variance.row_spread(outcome, row, 3, "5u", "flip")
    print("variance test: a refusal of equal samples is zero spread for the copy without mismatch alone")


def test_missing_signoff_fails(tmp_path):
    run = variance.Run(NONE, "offset")
    (tmp_path / "runs" / "offset_all").mkdir(parents=True)
    with pytest.raises(VarianceError, match="is not on PATH"):
        variance.simulate(run, tmp_path, 3, 1, str(tmp_path / "no-signoff-here"), tmp_path)
    print("variance test: a missing signoff fails")


# One real run

def test_offset_row_of_the_pairs_and_of_no_mismatch(tmp_path):
    assert shutil.which("signoff") and shutil.which("ngspice"), "signoff or ngspice is not on PATH"
    rows = [row for row in variance.mismatch_rows() if row.name == "a_offset"]
    results = variance.split(rows, ["pairs", "sense", NONE], 3, 1, 2, folder=tmp_path)
    spreads = results["a_offset"]["copies"]
    print(f"variance test: a_offset with 3 samples: {spreads}")
    assert spreads["pairs"][1] > 0.1
    assert spreads["sense"] is None
    assert spreads[NONE][1] < variance.ZERO_SPREAD * spreads["pairs"][1]
    assert variance.check_none(results) == []
    assert not (tmp_path / "runs" / "offset_all" / "sense").exists()


# The search for the worst IB, on hand-made figures in place of signoff

def fake_simulate(path):
    """Return a stand-in for simulate that reads one hand-made values.csv for every run and notes each run."""
    started = []

    def simulate(run, netlists, samples, seed, signoff, folder):
        started.append(run)
        return variance.read_values(path), [], path
    return simulate, started


@pytest.mark.parametrize("ibs", [("5u", "20u", "80u"), ("80u", "20u", "5u")])
def test_search_runs_the_copies_at_the_worst_ib(tmp_path, monkeypatch, ibs):
    simulate, started = fake_simulate(CASES / "values.csv")
    monkeypatch.setattr(variance, "simulate", simulate)
    row = variance.Row("cm_error_signed", "cm", "ddga", "mV", ibs)
    results = variance.split([row], ["flip", NONE], 3, 1, 1, folder=tmp_path)
    print(f"variance test: search over {ibs}: ib {results[row.name]['ib']}, runs {started}")
    assert results[row.name]["ib"] == "80u"
    assert started == [variance.Run(WHOLE, "cm"), variance.Run("flip", "cm", "80u"), variance.Run(NONE, "cm", "80u")]
    assert results[row.name]["copies"][WHOLE] == (pytest.approx(-10.0), pytest.approx(10.0))


def test_search_without_a_figure_at_an_ib_fails(tmp_path, monkeypatch):
    simulate, started = fake_simulate(CASES / "no_20u.csv")
    monkeypatch.setattr(variance, "simulate", simulate)
    row = variance.Row("cm_error_signed", "cm", "ddga", "mV", ("5u", "20u", "80u"))
    with pytest.raises(VarianceError, match="gave no figure at ib = 20u"):
        variance.split([row], ["flip"], 3, 1, 1, folder=tmp_path)
    print(f"variance test: no figure at 20u fails after {len(started)} run")


def test_ib_outside_the_row_fails(tmp_path, monkeypatch):
    simulate, started = fake_simulate(CASES / "values.csv")
    monkeypatch.setattr(variance, "simulate", simulate)
    row = variance.Row("cm_error_signed", "cm", "ddga", "mV", ("5u", "20u", "80u"))
    with pytest.raises(VarianceError, match="judged at ib = 5u, 20u, 80u, not 10u"):
        variance.split([row], ["flip"], 3, 1, 1, ib="10u", folder=tmp_path)
    print("variance test: an IB outside the row fails")
    assert not started


def test_given_ib_skips_the_search(tmp_path, monkeypatch):
    simulate, started = fake_simulate(CASES / "values.csv")
    monkeypatch.setattr(variance, "simulate", simulate)
    row = variance.Row("cm_error_signed", "cm", "ddga", "mV", ("5u", "20u", "80u"))
    results = variance.split([row], ["flip", WHOLE], 3, 1, 1, ib="5u", folder=tmp_path)
    print(f"variance test: ib 5u given: runs {started}")
    assert started == [variance.Run("flip", "cm", "5u"), variance.Run(WHOLE, "cm", "5u")]
    assert results[row.name]["copies"]["flip"] == (pytest.approx(3.0), pytest.approx(11.0))

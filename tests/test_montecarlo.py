"""DDGA mismatch runs"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from grismo.ddga import montecarlo
from grismo.ddga.montecarlo import (CORNERS, GENERATED, Figure, MonteCarloError, Run, allotment, check_printed,
                                    read_corners, read_rows, read_values, worst_corners)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "montecarlo"
ROWS = read_rows()
ROW = {row.name: row for row in ROWS}
CORNER = {corner.name: corner for corner in CORNERS}
BAD = ["0", "-1", "abc", "1.5"]

# A stand-in for signoff sim that writes values.csv and prints the row lines as signoff does, with a span
# for each row and corner; the CI's runs, without --seed, read the spans of tt
FAKE = """#!{python}
import pathlib, sys
words = sys.argv[1:]
bench = words[2]
samples = words[words.index("--samples") + 1]
corner = words[words.index("--corner") + 1]
temps = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
name = "ss_cold" if temps else corner
spans = {spans}
limits = {{"cm_error_mismatch": (None, 50), "cm_error_signed": (-50, 50), "beta_mismatch": (1.35, 1.65),
          "w_offset": (None, 50), "a_offset": (-15, 15)}}
units = {{"beta_mismatch": ""}}
rows = {{"cm": ["cm_error_mismatch", "cm_error_signed"], "beta": ["beta_mismatch"], "w_level": ["w_offset"],
        "offset": ["a_offset"]}}[bench]
points = ["ib=5u", "ib=20u", "ib=80u"] if bench == "cm" else [""]

def margin(row, value):
    low, high = limits[row]
    return min(([value - low] if low is not None else []) + ([high - value] if high is not None else []))

lines, printed = ["row,where,value,unit,netlist"], []
for row in rows:
    low, high = spans.get((row, name), spans.get((row, "any")))
    ends = []
    for point in points:
        place = " ".join(word for word in [corner, point] + ["temp=" + str(float(t.split("=")[1])) for t in temps] if word)
        where = place + ", 3sigma of " + samples + " samples"
        for value in (low, high):
            lines.append(row + ',"' + where + '",' + repr(value) + "," + units.get(row, "mV") + ",{netlist}")
            ends.append((margin(row, value), value, where))
    worst = min(ends)
    printed.append("row " + row + ", " + ("met" if worst[0] >= 0 else "missed") + " on the schematic: "
                   + format(worst[1], ".7g") + " mV (limits) at " + worst[2])
folder = pathlib.Path(words[words.index("--out") + 1]) / "spec"
folder.mkdir(parents=True, exist_ok=True)
if {write}:
    (folder / "values.csv").write_text("\\n".join(lines) + "\\n")
print(bench + " " + name + " mismatch: fake")
print("\\n".join(printed))
sys.exit({status} if {status} is not None else int(any(" missed " in line for line in printed)))
"""

# Spans of each row: worst corners that differ from row to row
SPANS = {
    ("cm_error_mismatch", "any"): (-5.0, 20.0), ("cm_error_mismatch", "ss_cold"): (-5.0, 30.0),
    ("cm_error_signed", "any"): (-20.0, 10.0), ("cm_error_signed", "ff_cold"): (-10.0, 31.0),
    ("beta_mismatch", "any"): (1.45, 1.55), ("beta_mismatch", "ss_hot"): (1.41, 1.52),
    ("w_offset", "any"): (-2.0, 10.0), ("w_offset", "ss_cold"): (-1.0, 12.0),
    ("a_offset", "any"): (-8.0, 8.0), ("a_offset", "ff_cold"): (-9.5, 7.0),
}


def fake_signoff(folder, spans=None, status=None, write=True, netlist="schematic"):
    """Write a stand-in for signoff and return its path."""
    path = folder / "fake_signoff"
    path.write_text(FAKE.format(python=sys.executable, spans=repr({**SPANS, **(spans or {})}), status=status,
                                write=write, netlist=netlist))
    path.chmod(0o755)
    return str(path)


def project(folder):
    """Make a project folder with the DDGA's configuration and the locked limits in it."""
    (folder / "signoff").mkdir(parents=True)
    for name in ("ddga.toml", "ddga.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    return folder


def figure(row, corner, low, high, point=""):
    return Figure(ROW[row], corner, point, low, high)


def run_of(bench, corner, samples=2, seed=1):
    return Run(bench, CORNER[corner], samples, seed, Path("unused"))


# Make targets

def dry_run(*arguments):
    """Run `make -n` in the project's root; return (exit, output).

    The environment drops the make variables of a calling make, JOBS, SAMPLES and SEED, so that only the
    arguments count. The Makefile holds no recipe that -n runs, which tests/test_make_jobs.py checks.
    """
    make = shutil.which("make")
    assert make, "make is not on PATH"
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "JOBS", "SAMPLES", "SEED")}
    result = subprocess.run([make, "-n", "--no-print-directory", "-C", str(ROOT), *arguments], env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("target", ["mc500", "mc-corners"])
@pytest.mark.parametrize("name", ["SAMPLES", "SEED"])
@pytest.mark.parametrize("value", BAD + ["", "00", "2 3"])
def test_make_refuses_a_bad_count(target, name, value):
    code, output = dry_run(target, f"{name}={value}")
    print(f"montecarlo test: make {target} {name}={value!r}: exit {code}, {output.strip().splitlines()[-1]}")
    assert code != 0
    assert f"{name}={value} is not a positive whole number" in output

    # Check that make printed nothing but the refusal, so that no recipe came first
    assert all(f"{name}=" in line for line in output.strip().splitlines()), output


@pytest.mark.parametrize("target, command", [("mc500", "reference"), ("mc-corners", "corners")])
def test_make_passes_the_counts(target, command):
    code, output = dry_run(target, "SAMPLES=7", "SEED=3", "JOBS=2")
    print(f"montecarlo test: make {target}: exit {code}")
    assert code == 0, output
    assert f"-m grismo.ddga.montecarlo {command} --signoff signoff -j 2 --samples 7 --seed 3" in output


@pytest.mark.parametrize("target", ["mc500", "mc-corners"])
def test_make_leaves_the_defaults_to_the_module(target):
    code, output = dry_run(target, "JOBS=2")
    assert code == 0, output
    line = next(line for line in output.splitlines() if "grismo.ddga.montecarlo" in line)
    print(f"montecarlo test: make {target}: {line}")
    assert "--samples" not in line and "--seed" not in line


# The module's arguments

@pytest.mark.parametrize("command", ["corners", "reference"])
@pytest.mark.parametrize("option", ["--samples", "--seed", "-j"])
@pytest.mark.parametrize("value", BAD)
def test_module_refuses_a_bad_count(command, option, value, capsys, tmp_path):
    with pytest.raises(SystemExit) as stop:
        montecarlo.main([command, option, value], root=tmp_path)
    lines = capsys.readouterr().err.strip().splitlines()
    print(f"montecarlo test: {command} {option} {value}: {lines}")
    assert stop.value.code == 2
    assert len(lines) == 1 and option in lines[0] and "is not a positive whole number" in lines[0]


def test_module_refuses_a_seed_that_signoff_would_repeat(capsys, tmp_path):
    with pytest.raises(SystemExit):
        montecarlo.main(["reference", "--seed", "100000"], root=tmp_path)
    assert "--seed" in capsys.readouterr().err


def test_module_refuses_one_sample(capsys, tmp_path):
    assert montecarlo.main(["corners", "--samples", "1"], root=tmp_path) == 2
    assert "--samples 1 is too few" in capsys.readouterr().err


@pytest.mark.parametrize("count, jobs", [(12, 2), (12, 1), (4, 8), (5, 8), (1, 3), (9, 16)])
def test_runs_take_at_most_jobs_cores(count, jobs):
    at_once, cores = allotment(count, jobs)
    print(f"montecarlo test: {count} runs on {jobs} cores: {at_once} at a time, {cores} cores each")
    assert 1 <= at_once <= count and at_once * cores <= jobs


def test_each_run_takes_every_core():
    assert allotment(12, 8) == (1, 8)
    with pytest.raises(MonteCarloError, match="no run"):
        allotment(0, 8)


# Rows and goals

def test_rows_are_the_mismatch_rows_of_the_configuration():
    found = {row.name: (row.bench, row.minimum, row.maximum, row.samples, row.points) for row in ROWS}
    cm = ["ib=5u", "ib=20u", "ib=80u"]
    assert found == {
        "cm_error_mismatch": ("cm", None, 50, 40, cm),
        "cm_error_signed": ("cm", -50, 50, 40, cm),
        "beta_mismatch": ("beta", 1.35, 1.65, 40, [""]),
        "w_offset": ("w_level", None, 50, 40, [""]),
        "a_offset": ("offset", -15, 15, 40, [""]),
    }


def test_goals_are_the_issues():
    assert {row.name: row.goal for row in ROWS} == {
        "cm_error_mismatch": (None, 35), "cm_error_signed": (-35, 35), "beta_mismatch": (1.395, 1.605),
        "w_offset": (None, 35), "a_offset": (-10.5, 10.5)}


def test_row_with_samples_but_no_goal_fails(tmp_path):
    root = project(tmp_path)
    path = root / "signoff" / "ddga.toml"
    path.write_text(path.read_text() + '\n[[spec]]\nname = "new_row"\nfigure = "cm.new_mv"\nmax = 1\n'
                    'samples = 40\nstatistic = "3sigma"\n')
    with pytest.raises(MonteCarloError, match="new_row has samples but no margin goal"):
        read_rows(root)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="can't be read"):
        read_rows(tmp_path)


# Limits and goals, just inside and just past

@pytest.mark.parametrize("row, inside, past", [
    ("cm_error_mismatch", (0.0, 50.0), (0.0, 50.001)),
    ("cm_error_signed", (-50.0, 50.0), (-50.001, 0.0)),
    ("cm_error_signed", (-50.0, 50.0), (0.0, 50.001)),
    ("beta_mismatch", (1.35, 1.65), (1.3499, 1.5)),
    ("beta_mismatch", (1.35, 1.65), (1.5, 1.6501)),
    ("w_offset", (0.0, 50.0), (0.0, 50.001)),
    ("a_offset", (-15.0, 15.0), (-15.001, 0.0)),
    ("a_offset", (-15.0, 15.0), (0.0, 15.001)),
])
def test_limit_just_past(row, inside, past):
    assert montecarlo.verdict([figure(row, "tt", *inside)] * 2) != "LIMIT MISSED"
    assert montecarlo.verdict([figure(row, "tt", *inside), figure(row, "tt", *past)]) == "LIMIT MISSED"
    assert montecarlo.verdict([figure(row, "tt", *past), figure(row, "tt", *inside)]) == "LIMIT MISSED"


@pytest.mark.parametrize("row, inside, past", [
    ("cm_error_mismatch", (0.0, 35.0), (0.0, 35.001)),
    ("cm_error_signed", (-35.0, 35.0), (-35.001, 0.0)),
    ("beta_mismatch", (1.395, 1.605), (1.5, 1.6051)),
    ("beta_mismatch", (1.395, 1.605), (1.3949, 1.5)),
    ("w_offset", (0.0, 35.0), (0.0, 35.001)),
    ("a_offset", (-10.5, 10.5), (0.0, 10.501)),
])
def test_goal_just_past(row, inside, past):
    assert montecarlo.verdict([figure(row, "tt", *inside)] * 2) == "goal met"
    assert montecarlo.verdict([figure(row, "tt", *inside), figure(row, "tt", *past)]) == "goal missed"
    assert montecarlo.verdict([figure(row, "tt", *past), figure(row, "tt", *inside)]) == "goal missed"


def test_lone_max_ignores_the_low_end():
    assert montecarlo.verdict([figure("w_offset", "tt", -60.0, 10.0)] * 2) == "goal met"


# Worst corner

@pytest.mark.parametrize("row, milder, worse", [
    ("cm_error_mismatch", (-30.0, 20.0), (0.0, 21.0)),
    ("w_offset", (-40.0, 9.0), (1.0, 9.5)),
    ("a_offset", (-11.0, 2.0), (-1.0, 12.0)),
    ("a_offset", (-2.0, 11.0), (-12.0, 1.0)),
    ("cm_error_signed", (-30.0, 30.0), (-30.5, 0.0)),
    ("beta_mismatch", (1.40, 1.50), (1.45, 1.62)),
    ("beta_mismatch", (1.49, 1.61), (1.37, 1.50)),
])
@pytest.mark.parametrize("first, second", [("ss_hot", "ff_cold"), ("ff_cold", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_corner_in_either_order(row, milder, worse, first, second):
    rows = [ROW[row]]
    one = [figure(row, first, *milder), figure(row, second, *worse)]
    other = [figure(row, first, *worse), figure(row, second, *milder)]
    print(f"montecarlo test: {row} {milder} and {worse} at {first} and {second}")
    assert worst_corners(one, rows) == {row: second}
    assert worst_corners(list(reversed(one)), rows) == {row: second}
    assert worst_corners(other, rows) == {row: first}
    assert worst_corners(list(reversed(other)), rows) == {row: first}


def test_worst_corner_counts_every_point():
    rows = [ROW["cm_error_mismatch"]]
    figures = [figure("cm_error_mismatch", "ss_hot", 0.0, 25.0, "ib=5u"),
               figure("cm_error_mismatch", "ss_hot", 0.0, 10.0, "ib=80u"),
               figure("cm_error_mismatch", "ff_cold", 0.0, 20.0, "ib=5u"),
               figure("cm_error_mismatch", "ff_cold", 0.0, 26.0, "ib=80u")]
    assert worst_corners(figures, rows) == {"cm_error_mismatch": "ff_cold"}
    assert worst_corners(figures[::-1], rows) == {"cm_error_mismatch": "ff_cold"}


def test_equal_margins_keep_the_first_corner():
    rows = [ROW["a_offset"]]
    figures = [figure("a_offset", "ss_cold", -5.0, 9.0), figure("a_offset", "ss_hot", -9.0, 5.0)]
    assert worst_corners(figures, rows) == {"a_offset": "ss_hot"}
    assert worst_corners(figures[::-1], rows) == {"a_offset": "ss_hot"}


def test_row_without_figures_has_no_worst_corner():
    with pytest.raises(MonteCarloError, match="no figure of row a_offset"):
        worst_corners([figure("w_offset", "ss_hot", 0.0, 1.0)], [ROW["a_offset"]])


@pytest.mark.parametrize("row, low, high, end", [
    ("a_offset", -12.0, 3.0, -12.0), ("a_offset", -3.0, 12.0, 12.0),
    ("beta_mismatch", 1.38, 1.55, 1.38), ("beta_mismatch", 1.45, 1.63, 1.63),
    ("w_offset", -20.0, 10.0, 10.0),
])
def test_figure_is_the_end_nearer_the_limit(row, low, high, end):
    assert figure(row, "tt", low, high).value == end


# Reading values.csv

def test_values_are_read_at_every_point():
    figures = read_values(CASES / "cm_ss_cold.csv", run_of("cm", "ss_cold"), ROWS)
    found = {(one.row.name, one.point): (one.low, one.high) for one in figures}
    print(f"montecarlo test: {found}")
    assert found == {
        ("cm_error_mismatch", "ib=5u"): (-4.5, 10.5), ("cm_error_mismatch", "ib=20u"): (-1.5, 10.25),
        ("cm_error_mismatch", "ib=80u"): (4.0, 15.5), ("cm_error_signed", "ib=5u"): (-10.5, 4.5),
        ("cm_error_signed", "ib=20u"): (-10.25, 1.5), ("cm_error_signed", "ib=80u"): (-15.5, -4.0)}
    assert all(one.corner == "ss_cold" for one in figures)


def test_values_in_either_order_give_one_span(tmp_path):
    lines = (CASES / "cm_ss_cold.csv").read_text().splitlines()
    swapped = lines[:4] + [lines[5], lines[4]] + lines[6:]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(swapped) + "\n")
    assert read_values(path, run_of("cm", "ss_cold"), ROWS) == read_values(CASES / "cm_ss_cold.csv",
                                                                          run_of("cm", "ss_cold"), ROWS)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="wrote no"):
        read_values(tmp_path / "values.csv", run_of("cm", "ss_cold"), ROWS)


@pytest.mark.parametrize("change", [
    ("-4.5,mV", "none,mV"), ("-4.5,mV", "nan,mV"), ("-4.5,mV", ",mV"), ("-4.5,mV", "inf,mV"),
    ("ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5", "ib=5u, 3sigma of 2 samples\",-4.5"),
    ("ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5", "ib=5u temp=125.0, 3sigma of 2 samples\",-4.5"),
    ("\"ss_hot ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5", "\"tt ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5"),
    ("ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5", "ib=5u temp=-40.0, 3sigma of 40 samples\",-4.5"),
    ("ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5", "ib=5u temp=-40.0\",-4.5"),
    ("ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5", "ib=10u temp=-40.0, 3sigma of 2 samples\",-4.5"),
    ("-4.5,mV,schematic", "-4.5,mV,layout"),
    ("-4.5,mV,schematic", "-4.5,V,schematic"),
    ("cm_error_mismatch,\"ss_hot ib=5u temp=-40.0, 3sigma of 2 samples\",-4.5,mV,schematic\n", ""),
    ("row,where,value,unit,netlist", "not a table at all"),
], ids=["word", "nan", "empty", "inf", "no-temp", "temp", "corner", "samples", "no-statistic", "point",
        "layout", "unit", "one-value", "garbled"])
def test_garbled_values_fail(tmp_path, change):
    text = (CASES / "cm_ss_cold.csv").read_text()
    assert change[0] in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(MonteCarloError) as problem:
        read_values(path, run_of("cm", "ss_cold"), ROWS)
    print(f"montecarlo test: {problem.value}")


def test_values_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where\n\xff\xfe\x00garbage\n")
    with pytest.raises(MonteCarloError):
        read_values(path, run_of("cm", "ss_cold"), ROWS)


# What signoff printed

PRINTED = "row a_offset, met on the schematic: -9.929092 mV (at least -15, at most 15) at ss_hot temp=-40.0, 3sigma"


def test_printed_figure_agrees():
    check_printed(PRINTED, [figure("a_offset", "ss_cold", -9.929091641339086, 9.035851641339088)],
                  run_of("offset", "ss_cold"))


@pytest.mark.parametrize("printed", [
    "", PRINTED.replace("-9.929092", "9.035852"), PRINTED.replace("-9.929092", "-9.93"),
    "row a_offset, not measured: 2 of 2 runs failed", PRINTED.replace("-9.929092", "none"),
], ids=["none", "other-end", "other-value", "not-measured", "word"])
def test_printed_figure_that_disagrees_fails(printed):
    with pytest.raises(MonteCarloError) as problem:
        check_printed(printed, [figure("a_offset", "ss_cold", -9.929091641339086, 9.035851641339088)],
                      run_of("offset", "ss_cold"))
    print(f"montecarlo test: {problem.value}")


# The corners file

def write_corners(folder, figures=None):
    figures = figures or [figure(row.name, corner.name, -1.0, 1.0, point)
                          for row in ROWS for corner in CORNERS for point in row.points]
    path = folder / "corners.csv"
    montecarlo.write_corners(path, figures, 40, 1)
    return path


def test_corners_file_is_read_back(tmp_path):
    figures = [figure(row.name, corner.name, -1.0 - index, 1.0 + index, point)
               for index, (row, corner) in enumerate((row, corner) for row in ROWS for corner in CORNERS)
               for point in row.points]
    found, made = read_corners(write_corners(tmp_path, figures), ROWS)
    assert sorted(found, key=repr) == sorted(figures, key=repr)
    assert made == "40 samples, seed 1"
    assert write_corners(tmp_path).read_text().startswith(f"{GENERATED} corners")


def test_missing_corners_file_names_the_target(tmp_path):
    with pytest.raises(MonteCarloError, match="run make mc-corners"):
        read_corners(tmp_path / "corners.csv", ROWS)


@pytest.mark.parametrize("change", [
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("row,corner,point", "row,place,point"),
    lambda text: text.replace("a_offset,ff_cold,,-1.0,1.0,40,1\n", ""),
    lambda text: text.replace("cm_error_signed,ss_cold,ib=80u,-1.0,1.0,40,1\n", ""),
    lambda text: text.replace("a_offset,ff_cold,,-1.0", "a_offset,ff_cold,,nan"),
    lambda text: text.replace("a_offset,ff_cold,,-1.0", "a_offset,ff_cold,,none"),
    lambda text: text.replace("a_offset,ff_cold,,-1.0,1.0", "a_offset,ff_cold,,1.0,-1.0"),
    lambda text: text.replace("a_offset,ff_cold,,-1.0,1.0,40,1", "a_offset,ff_cold,,-1.0,1.0"),
    lambda text: text.replace("a_offset,ff_cold", "a_offset,tt"),
    lambda text: text.replace("a_offset,ff_cold", "b_offset,ff_cold"),
    lambda text: text.replace("ib=80u", "ib=40u"),
    lambda text: text + "a_offset,ff_cold,,-1.0,1.0,40,1\n",
    lambda text: text[:len(text) // 2],
    lambda text: "",
    lambda text: text.replace("a_offset,ff_cold,,-1.0,1.0,40,1", "a_offset,ff_cold,,-1.0,1.0,2,1"),
    lambda text: text.replace("a_offset,ff_cold,,-1.0,1.0,40,1", "a_offset,ff_cold,,-1.0,1.0,40,x"),
], ids=["no-first-line", "header", "corner-lacking", "point-lacking", "nan", "word", "reversed", "short",
        "corner", "row", "point", "twice", "cut", "empty", "other-samples", "seed-word"])
def test_garbled_corners_file_names_the_target(tmp_path, change):
    path = write_corners(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(MonteCarloError, match="run make mc-corners") as problem:
        read_corners(path, ROWS)
    print(f"montecarlo test: {problem.value}")


def test_corners_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(MonteCarloError, match="run make mc-corners"):
        read_corners(path, ROWS)


# Both commands, with a stand-in for signoff

def commands(tmp_path, signoff, command, *more):
    """Run one command of the module in a project folder under tmp_path, made on the first call."""
    root = tmp_path / "project"
    if not root.exists():
        project(root)
    return montecarlo.main([command, "--signoff", signoff, "--samples", "2", "-j", "2", *more], root=root)


def test_corners_then_reference(tmp_path, capsys):
    signoff = fake_signoff(tmp_path)
    assert commands(tmp_path, signoff, "corners") == 0
    folder = tmp_path / "project" / "build" / "mc"
    figures, _ = read_corners(folder / "corners.csv", ROWS)
    assert worst_corners(figures, ROWS) == {"cm_error_mismatch": "ss_cold", "cm_error_signed": "ff_cold",
                                           "beta_mismatch": "ss_hot", "w_offset": "ss_cold",
                                           "a_offset": "ff_cold"}
    assert (folder / "corners.txt").read_text().startswith(f"{GENERATED} corners")

    assert commands(tmp_path, signoff, "reference", "--seed", "5") == 0
    table = (folder / "reference.txt").read_text()
    print(table)
    assert table.startswith(f"{GENERATED} reference")
    lines = {tuple(line.split()[:2]): line for line in table.splitlines()[3:]}
    assert "ss_cold" in lines["cm_error_mismatch", "ib=80u"] and "30.00" in lines["cm_error_mismatch", "ib=80u"]
    assert "ff_cold" in lines["a_offset", "-8.00"] and "-9.50 to +7.00" in lines["a_offset", "-8.00"]
    assert "goal met" in lines["w_offset", "10.00"]
    assert all(line.endswith("goal met") for line in table.splitlines()[3:])

    # Check the folders: each run its own, the CI's at tt without a seed
    runs = sorted(str(path.parent.parent.relative_to(folder)) for path in folder.rglob("spec/values.csv"))
    assert "reference/ci/cm" in runs and "reference/tt/cm" in runs and "reference/ss_cold/cm" in runs
    assert "reference/ff_cold/cm" in runs and "reference/ss_hot/beta" in runs
    assert "--seed" not in (folder / "reference" / "ci" / "cm.log").read_text()


def test_reference_prints_a_missed_goal(tmp_path):
    signoff = fake_signoff(tmp_path, spans={("w_offset", "ss_cold"): (0.0, 36.0)})
    assert commands(tmp_path, signoff, "corners") == 0
    assert commands(tmp_path, signoff, "reference") == 0
    table = (tmp_path / "project" / "build" / "mc" / "reference.txt").read_text()
    assert "goal missed" in next(line for line in table.splitlines() if line.startswith("w_offset"))


def test_corners_fail_a_figure_past_its_limit_and_keep_it(tmp_path):
    signoff = fake_signoff(tmp_path, spans={("a_offset", "ss_hot"): (-15.001, 3.0)})
    assert commands(tmp_path, signoff, "corners") == 1
    figures, _ = read_corners(tmp_path / "project" / "build" / "mc" / "corners.csv", ROWS)
    assert worst_corners(figures, ROWS)["a_offset"] == "ss_hot"


def test_reference_fails_a_figure_past_its_limit(tmp_path):
    assert commands(tmp_path, fake_signoff(tmp_path), "corners") == 0
    signoff = fake_signoff(tmp_path, spans={("beta_mismatch", "any"): (1.45, 1.66)})
    assert commands(tmp_path, signoff, "reference") == 1


def test_failed_run_with_good_figures_fails(tmp_path):
    assert commands(tmp_path, fake_signoff(tmp_path, status=1), "corners") == 1
    assert not (tmp_path / "project" / "build" / "mc" / "corners.csv").exists()


def test_run_that_writes_no_values_fails_and_removes_the_last(tmp_path):
    assert commands(tmp_path, fake_signoff(tmp_path), "corners") == 0
    assert commands(tmp_path, fake_signoff(tmp_path, write=False), "corners") == 1
    assert not (tmp_path / "project" / "build" / "mc" / "corners.csv").exists()


def test_reference_without_corners_names_the_target(tmp_path, capsys):
    assert commands(tmp_path, fake_signoff(tmp_path), "reference") == 1
    assert "run make mc-corners" in capsys.readouterr().out
    assert not (tmp_path / "project" / "build" / "mc" / "reference").exists()


def test_missing_signoff_fails(tmp_path):
    assert commands(tmp_path, str(tmp_path / "no_signoff"), "corners") == 1


# One real run

def test_offset_bench_at_the_cold_crossing(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    run = Run("offset", CORNER["ss_cold"], 2, 1, tmp_path / "offset")
    figures = montecarlo.execute(run, ROWS, "signoff", ROOT, 1, "montecarlo test")
    print(f"montecarlo test: {figures}")
    assert [(one.row.name, one.corner, one.point) for one in figures] == [("a_offset", "ss_cold", "")]
    assert figures[0].low < figures[0].high and figures[0].margin() > 0
    assert "row a_offset, met on the schematic" in (tmp_path / "offset.log").read_text()

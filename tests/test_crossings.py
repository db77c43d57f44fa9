"""Crossing runs"""

import shutil
import sys

import pytest

from grismo import crossings
from grismo.crossings import CROSSINGS, CrossingError, Figure, read_figures, read_rows, run_crossing, worst

ROWS = read_rows()
ROW = {row.name: row for row in ROWS}
COLD = CROSSINGS[0]
HOT = CROSSINGS[1]
HEADER = "row,where,value,unit,netlist\n"

# A stand-in for signoff sim that writes values.csv as signoff does, with the value and exit status given
FAKE = """#!{python}
import pathlib, sys
words = sys.argv[1:]
benches = words[2:words.index("-j")]
corner = words[words.index("--corner") + 1]
at = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
where = " ".join([corner] + [name + "=" + str(float(value)) for name, value in (one.split("=") for one in at)])
rows = {{"pair": "pair_offset", "mirror": "mirror_error", "array": "array_spread", "cap": "cap_ratio"}}
folder = pathlib.Path(words[words.index("--out") + 1]) / "spec"
folder.mkdir(parents=True, exist_ok=True)
lines = ["row,where,value,unit,netlist"]
for bench in benches:
    lines += [rows[bench] + "," + where + ",{value},," + "layout"] * {count}
if {write}:
    (folder / "values.csv").write_text("\\n".join(lines) + "\\n")
print("fake signoff sim at " + where)
if {sleep}:
    import time
    time.sleep({sleep})
sys.exit({status})
"""


def fake_signoff(folder, value=0.01, status=0, count=3, write=True, sleep=0):
    """Write a stand-in for signoff and return its path."""
    path = folder / "fake_signoff"
    path.write_text(FAKE.format(python=sys.executable, value=value, status=status, count=count, write=write,
                                sleep=sleep))
    path.chmod(0o755)
    return str(path)


def project(folder):
    """Make a project folder with the locked limits in it."""
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(crossings.ROOT / crossings.LIMITS, folder / crossings.LIMITS)
    return folder


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def cold_lines(row, values, where="ss_hot temp=-40.0", netlist="layout"):
    return [f"{row},{where},{value},uV,{netlist}" for value in values]


def judged(row, value):
    figure = Figure("test", ROW[row], "cell", value)
    print(f"crossings test: {row} {value} {'met' if figure.passed else 'missed'}")
    return figure.passed


# Locked rows

def test_rows_are_the_locked_limits():
    limits = {row.name: (row.bench, row.quantity, row.limit, row.unit) for row in ROWS}
    assert limits == {
        "pair_offset": ("pair", "offset_uv", 100, "uV"),
        "mirror_error": ("mirror", "error_pct", 1, "%"),
        "array_spread": ("array", "spread_pct", 1, "%"),
        "cap_ratio": ("cap", "ratio_error_pct", 1, "%"),
    }


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="can't be read"):
        read_rows(tmp_path / "primitives.limits.toml")


def test_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "primitives.limits.toml"
    path.write_text('[[spec]]\nname = "pair_offset"\nfigure = "pair.offset_uv"\nmax = 100\n')
    with pytest.raises(CrossingError, match="mirror_error"):
        read_rows(path)


# Limits

@pytest.mark.parametrize("row, limit", [("pair_offset", 100), ("mirror_error", 1), ("array_spread", 1), ("cap_ratio", 1)])
def test_figure_at_limit_passes(row, limit):
    assert judged(row, limit)
    assert judged(row, -limit)


@pytest.mark.parametrize("row, past", [("pair_offset", 100.001), ("mirror_error", 1.00001),
                                       ("array_spread", 1.00001), ("cap_ratio", 1.00001)])
def test_figure_just_past_limit_fails(row, past):
    assert not judged(row, past)
    assert not judged(row, -past)


def test_worst_is_greatest_absolute_value_in_either_order():
    small, large = Figure("test", ROW["mirror_error"], "a", 0.2), Figure("test", ROW["mirror_error"], "b", -0.7)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


# Reading signoff's values

def test_values_are_read_in_the_decks_order(tmp_path):
    path = write_values(tmp_path, cold_lines("pair_offset", [2.0, -3.5, 0.01]))
    figures = read_figures(path, crossings.Crossing("cold", "", "", "ss_hot", ("temp=-40",), ("pair",)), ROWS)
    assert [(figure.cell, figure.value) for figure in figures] == [
        ("diffpair_n_s", 2.0), ("diffpair_n_m", -3.5), ("diffpair_n_l", 0.01)]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="wrote no"):
        read_figures(tmp_path / "values.csv", COLD, ROWS)


@pytest.mark.parametrize("lines", [
    cold_lines("pair_offset", [2.0, 3.0]),
    cold_lines("pair_offset", [2.0, 3.0, 4.0, 5.0]),
    cold_lines("pair_offset", [2.0, "none", 4.0]),
    cold_lines("pair_offset", [2.0, "nan", 4.0]),
    cold_lines("pair_offset", [2.0, "", 4.0]),
    cold_lines("pair_offset", [1.0, 1.0, 1.0], where="ss_hot"),
    cold_lines("pair_offset", [1.0, 1.0, 1.0], where="tt temp=-40.0"),
    cold_lines("pair_offset", [1.0, 1.0, 1.0], where="ss_hot temp=27.0"),
    cold_lines("pair_offset", [1.0, 1.0, 1.0], netlist="schematic"),
    ["pair_offset"] * 3,
    ["not a table at all"],
], ids=["two", "four", "word", "nan", "empty", "no-temp", "corner", "temp", "schematic", "short-lines", "garbled"])
def test_garbled_values_fail(tmp_path, lines):
    path = write_values(tmp_path, lines)
    with pytest.raises(CrossingError) as problem:
        read_figures(path, crossings.Crossing("cold", "", "", "ss_hot", ("temp=-40",), ("pair",)), ROWS)
    print(f"crossings test: {problem.value}")


# Runs, with a stand-in for signoff

def test_good_run_gives_every_figure(tmp_path):
    signoff = fake_signoff(tmp_path)
    figures = run_crossing(HOT, ROWS, signoff, project(tmp_path / "project"))
    assert len(figures) == 12
    assert all(figure.passed for figure in figures)


def test_failed_run_with_good_figures_fails(tmp_path):
    signoff = fake_signoff(tmp_path, status=1)
    with pytest.raises(CrossingError, match="exited with 1"):
        run_crossing(HOT, ROWS, signoff, project(tmp_path / "project"))


def test_run_that_writes_no_values_fails(tmp_path):
    root = project(tmp_path / "project")

    # Leave an earlier run's good figures in place, which must not be read
    assert run_crossing(COLD, ROWS, fake_signoff(tmp_path), root)
    signoff = fake_signoff(tmp_path, write=False)
    with pytest.raises(CrossingError, match="wrote no"):
        run_crossing(COLD, ROWS, signoff, root)


def test_run_past_its_time_fails(tmp_path):
    signoff = fake_signoff(tmp_path, sleep=30)
    with pytest.raises(CrossingError, match="ran past"):
        run_crossing(COLD, ROWS, signoff, project(tmp_path / "project"), timeout=1)


def test_missing_signoff_fails(tmp_path):
    with pytest.raises(CrossingError, match="there is no"):
        run_crossing(COLD, ROWS, str(tmp_path / "no_signoff"), project(tmp_path / "project"))


def test_main_passes_good_figures(tmp_path):
    assert crossings.main(["--signoff", fake_signoff(tmp_path)], root=project(tmp_path / "project")) == 0


def test_main_fails_a_figure_past_a_limit(tmp_path):
    signoff = fake_signoff(tmp_path, value=1.00001, status=1)
    assert crossings.main(["--signoff", signoff], root=project(tmp_path / "project")) == 1


def test_main_fails_a_run_with_too_few_figures(tmp_path):
    signoff = fake_signoff(tmp_path, count=2)
    assert crossings.main(["--signoff", signoff], root=project(tmp_path / "project")) == 1

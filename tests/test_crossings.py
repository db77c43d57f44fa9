"""Crossing runs"""

import shutil
import sys

import pytest

from grismo import crossings
from grismo.crossings import (CROSSINGS, DDGA, PRIMITIVES, Conditions, Crossing, CrossingError, Figure, command,
                              conditions, read_figures, read_rows, run_crossing, worst)

ROWS = read_rows()
ROW = {row.name: row for row in ROWS}
COLD = CROSSINGS[0]
HOT = CROSSINGS[1]
HEADER = "row,where,value,unit,netlist\n"
DDGA_ROWS = read_rows(crossings.ROOT / crossings.DDGA_LIMITS, crossings.DDGA_ROWS)
DDGA_COLD = DDGA.crossings[0]
CASES = crossings.ROOT / "tests" / "cases" / "crossings"

# A stand-in for signoff sim that writes values.csv as signoff does, with the value and exit status given
FAKE = """#!{python}
import pathlib, sys
words = sys.argv[1:]
benches = words[2:words.index("-j")]
corner = words[words.index("--corner") + 1]
at = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
where = " ".join([corner] + [name + "=" + str(float(value)) for name, value in (one.split("=") for one in at)])
netlist = "schematic" if "--schematic" in words else "layout"
rows = {{"pair": "pair_offset", "mirror": "mirror_error", "array": "array_spread", "cap": "cap_ratio"}}
folder = pathlib.Path(words[words.index("--out") + 1]) / "spec"
folder.mkdir(parents=True, exist_ok=True)
lines = ["row,where,value,unit,netlist"]
for bench in benches:
    if bench == "cm":
        lines += ["cm_error," + corner + " ib=" + ib + where[len(corner):] + ",{value},mV," + netlist
                  for ib in ["5u", "20u", "80u"][:{count}]]
    else:
        lines += [rows[bench] + "," + where + ",{value},," + netlist] * {count}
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
    """Make a project folder with the configurations and locked limits in it."""
    (folder / "signoff").mkdir(parents=True)
    for path in (crossings.ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, folder / "signoff")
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
    figures = read_figures(path, Crossing("cold", "", "ss_hot", ("temp=-40",), ("pair",)), ROWS)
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
        read_figures(path, Crossing("cold", "", "ss_hot", ("temp=-40",), ("pair",)), ROWS)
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


# The DDGA's crossings and rows

def test_ddga_rows_are_the_locked_limits():
    limits = {row.name: (row.bench, row.quantity, row.limit, row.unit, row.points) for row in DDGA_ROWS}
    assert limits == {"cm_error": ("cm", "cm_error_mv", 50, "mV", ("ib=5u", "ib=20u", "ib=80u"))}


def test_ddga_row_without_a_max_fails(tmp_path):
    path = tmp_path / "ddga.limits.toml"
    path.write_text('[[spec]]\nname = "cm_error"\nfigure = "cm.cm_error_mv"\nmin = -50\n')
    with pytest.raises(CrossingError, match="cm_error"):
        read_rows(path, crossings.DDGA_ROWS)


def test_ddga_row_with_a_garbled_at_fails(tmp_path):
    path = tmp_path / "ddga.limits.toml"
    path.write_text('[[spec]]\nname = "cm_error"\nfigure = "cm.cm_error_mv"\nmax = 50\nat = "5u"\n')
    with pytest.raises(CrossingError, match="no table"):
        read_rows(path, crossings.DDGA_ROWS)


@pytest.mark.parametrize("block", [PRIMITIVES, DDGA], ids=["primitives", "ddga"])
def test_crossings_are_read_from_the_configuration(block):
    found = {crossing.name: conditions(crossing) for crossing in block.crossings}
    for name, conditions_of_crossing in found.items():
        print(f"crossings test: {block.name} {name}: {conditions_of_crossing}")
    assert found == {
        "ss_cold": Conditions("ss", -40, 3.0, "wcs", "wcs"),
        "ff_hot": Conditions("ff", 125, 3.0, "bcs", "bcs"),
        "ss_hot_bcs": Conditions("ss", 125, 3.0, "bcs", "bcs"),
        "ff_cold_wcs": Conditions("ff", -40, 3.6, "wcs", "wcs"),
    }
    assert str(found["ss_cold"]) == "ss, -40 C, 3.0 V, worst-case passives"


def test_ddga_crossings_add_nothing_but_two_corners():
    locked = crossings.read_corners("signoff/ddga.toml")
    added = crossings.read_corners("signoff/ddga_crossings.toml")
    assert set(added) - set(locked) == {"ss_hot_bcs", "ff_cold_wcs"}
    assert all(added[name] == locked[name] for name in locked)


def test_missing_corner_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ddga_crossings.toml").write_text('include = "signoff/ddga.toml"\n')
    shutil.copy(crossings.ROOT / "signoff" / "ddga.toml", tmp_path / "signoff")
    with pytest.raises(CrossingError, match="can't be read"):
        conditions(DDGA.crossings[2], tmp_path)
    shutil.copy(crossings.ROOT / crossings.DDGA_LIMITS, tmp_path / "signoff")
    with pytest.raises(CrossingError, match="no corner ss_hot_bcs"):
        conditions(DDGA.crossings[2], tmp_path)


def test_corner_named_twice_fails(tmp_path):
    root = project(tmp_path / "project")
    with (root / "signoff" / "ddga_crossings.toml").open("a") as stream:
        stream.write('\n[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n'
                     'res = "bcs"\ncap = "bcs"\n')
    with pytest.raises(CrossingError, match="twice"):
        conditions(DDGA.crossings[2], root)


def test_ddga_runs_on_the_schematic():
    ddga = command(DDGA_COLD, block=DDGA)
    pair = command(COLD)
    print(f"crossings test: {' '.join(ddga)}")
    assert "--schematic" in ddga and "--schematic" not in pair
    assert ddga[ddga.index("--out") + 1] == "build/crossings/ddga/ss_cold"
    assert ddga[ddga.index("--samples") + 1] == "0"


# The DDGA's figures, from hand-made values

def ddga_figures(case, crossing=DDGA_COLD):
    return read_figures(CASES / case, crossing, DDGA_ROWS, DDGA)


def test_ddga_figures_on_the_schematic_are_accepted():
    figures = ddga_figures("ddga_ss_cold.csv")
    assert [(figure.cell, figure.value, figure.netlist) for figure in figures] == [
        ("ddga ib=5u", 1.5, "schematic"), ("ddga ib=20u", -2.25, "schematic"), ("ddga ib=80u", 7.5, "schematic")]
    assert all(figure.passed for figure in figures)
    print(crossings.table(figures))
    assert "schematic" in crossings.table(figures)


def test_primitive_figures_on_the_schematic_are_refused():
    cold = Crossing("cold", "", "ss_hot", ("temp=-40",), ("pair",))
    assert len(read_figures(CASES / "pair_layout.csv", cold, ROWS)) == 3
    with pytest.raises(CrossingError, match="schematic netlist, not the extracted one"):
        read_figures(CASES / "pair_schematic.csv", cold, ROWS)


def test_ddga_figures_at_the_limit_pass():
    assert all(figure.passed for figure in ddga_figures("ddga_at_limit.csv"))


@pytest.mark.parametrize("case", ["ddga_past_limit.csv", "ddga_past_limit_negative.csv"])
def test_ddga_figure_just_past_the_limit_fails(case):
    figures = ddga_figures(case)
    missed = [figure for figure in figures if not figure.passed]
    print(f"crossings test: {case}: {[(figure.cell, figure.value) for figure in missed]}")
    assert [figure.cell for figure in missed] == ["ddga ib=20u"]


@pytest.mark.parametrize("case, problem", [
    ("ddga_layout.csv", "layout netlist, not the schematic one"),
    ("ddga_missing_point.csv", "holds 2 values"),
    ("ddga_point_twice.csv", "not at ss_hot temp=-40 ib=20u"),
    ("ddga_other_order.csv", "not at ss_hot temp=-40 ib=5u"),
    ("ddga_no_point.csv", "not at ss_hot temp=-40 ib=5u"),
    ("ddga_point_named_twice.csv", "not at ss_hot temp=-40 ib=5u"),
    ("ddga_other_temperature.csv", "not at ss_hot temp=-40 ib=5u"),
    ("ddga_garbled_value.csv", "no number"),
    ("ddga_empty_value.csv", "no number"),
    ("ddga_infinite_value.csv", "'inf'"),
    ("ddga_garbled_table.csv", "holds 0 values"),
    ("missing.csv", "wrote no"),
])
def test_ddga_missing_or_garbled_values_fail(case, problem):
    with pytest.raises(CrossingError, match=problem) as raised:
        ddga_figures(case)
    print(f"crossings test: {case}: {raised.value}")


def test_ddga_values_at_another_crossing_fail():
    with pytest.raises(CrossingError, match="not at ff_cold temp=125 vdd=3.0 ib=5u"):
        ddga_figures("ddga_ss_cold.csv", DDGA.crossings[1])


def test_ddga_worst_is_greatest_absolute_value_in_either_order():
    row = DDGA_ROWS[0]
    small = Figure("test", row, "ddga ib=5u", 7.5, "schematic")
    large = Figure("test", row, "ddga ib=80u", -9.25, "schematic")
    assert worst([small, large]) is large
    assert worst([large, small]) is large


# The DDGA's runs, with a stand-in for signoff

def test_ddga_good_run_gives_every_figure(tmp_path):
    figures = run_crossing(DDGA.crossings[3], DDGA_ROWS, fake_signoff(tmp_path), project(tmp_path / "project"),
                           block=DDGA)
    assert [figure.cell for figure in figures] == ["ddga ib=5u", "ddga ib=20u", "ddga ib=80u"]
    assert all(figure.passed and figure.netlist == "schematic" for figure in figures)


def test_ddga_failed_run_with_good_figures_fails(tmp_path):
    with pytest.raises(CrossingError, match="exited with 1"):
        run_crossing(DDGA_COLD, DDGA_ROWS, fake_signoff(tmp_path, status=1), project(tmp_path / "project"),
                     block=DDGA)


def test_main_passes_good_ddga_figures(tmp_path, capsys):
    signoff = fake_signoff(tmp_path, value=50)
    assert crossings.main(["--signoff", signoff, "--block", "ddga"], root=project(tmp_path / "project")) == 0
    output = capsys.readouterr().out
    print(output)
    assert "its crossings run on its schematic" in output
    assert "12 figures met, 0 missed, 0 of 4 crossings failed" in output


def test_main_fails_a_ddga_figure_past_the_limit(tmp_path):
    signoff = fake_signoff(tmp_path, value=50.001, status=1)
    assert crossings.main(["--signoff", signoff, "--block", "ddga"], root=project(tmp_path / "project")) == 1


def test_main_fails_a_ddga_run_with_too_few_figures(tmp_path):
    signoff = fake_signoff(tmp_path, count=2)
    assert crossings.main(["--signoff", signoff, "--block", "ddga"], root=project(tmp_path / "project")) == 1


def test_main_fails_without_the_ddga_limits(tmp_path):
    root = project(tmp_path / "project")
    (root / crossings.DDGA_LIMITS).unlink()
    assert crossings.main(["--signoff", fake_signoff(tmp_path), "--block", "ddga"], root=root) == 1

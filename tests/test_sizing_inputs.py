"""Inputs of the sizing: broken tables, bad mismatch constants, bad sizes and unknown corners"""

import math
import re
import shutil
from dataclasses import replace

import pytest

from grismo.sizing import cmfb, fcs, report
from grismo.sizing.device import WIDTH_MAX_UM, TableError, Tables, read
from grismo.sizing.fcs import Corner, FcsSizes, Size
from grismo.sizing.mismatch import COLUMNS as CONSTANT_COLUMNS
from grismo.sizing.mismatch import read_constants
from grismo.sizing.tables import CORNERS, FOLDER, LENGTHS

CONSTANTS = (7e-3, 4.5e-3)
NOKIT = f"corner: 'nokit' is not a corner of the tables, which hold {', '.join(CORNERS)}"


# Broken tables: each is a copy of the committed folder with one file damaged

def lines_of(folder, name):
    return (folder / name).read_text().splitlines()


def write_lines(folder, name, lines):
    (folder / name).write_text("\n".join(lines) + "\n")


def set_cell(folder, name, line, column, text):
    """Put text into one cell of a table, line counted from 1 as in the file."""
    lines = lines_of(folder, name)
    header = lines[1].split(",")
    cells = lines[line - 1].split(",")
    cells[header.index(column)] = text
    lines[line - 1] = ",".join(cells)
    write_lines(folder, name, lines)


def garbled_line(folder):
    lines = lines_of(folder, "nmos_tt.csv")
    lines[10] = lines[10].replace(",", ",x", 1)
    write_lines(folder, "nmos_tt.csv", lines)
    return "tt", r"nmos_tt\.csv line 11 is garbled"


def dropped_column(folder):
    lines = lines_of(folder, "nmos_tt.csv")
    write_lines(folder, "nmos_tt.csv", lines[:1] + [line.rsplit(",", 1)[0] for line in lines[1:]])
    return "tt", r"nmos_tt\.csv line 2 has the header .*, which lacks cjd_w"


def missing_corner_file(folder):
    (folder / "nmos_ff_hot.csv").unlink()
    return "ff_hot", r"device table .*nmos_ff_hot\.csv is missing"


def nan_cell(folder):
    set_cell(folder, "nmos_tt.csv", 40, "gm_id", "nan")
    return "tt", r"nmos_tt\.csv line 40 is garbled: gm_id is nan"


def empty_file(folder):
    (folder / "nmos_tt.csv").write_text("")
    return "tt", r"nmos_tt\.csv is empty"


def no_rows(folder):
    write_lines(folder, "nmos_tt.csv", lines_of(folder, "nmos_tt.csv")[:2])
    return "tt", r"nmos_tt\.csv holds no rows"


def zero_current(folder):
    set_cell(folder, "nmos_tt.csv", 20, "id_square", "0")
    return "tt", r"nmos_tt\.csv line 20 has a current id_square of 0 A"


DAMAGES = [garbled_line, dropped_column, missing_corner_file, nan_cell, empty_file, no_rows, zero_current]


def broken(tmp_path, damage):
    """Return (tables, corner, expected message) of a copy of the tables with one damage."""
    folder = tmp_path / "tables"
    shutil.copytree(FOLDER, folder)
    corner, message = damage(folder)
    return Tables(folder), corner, message


# The functions that the report calls, each at one corner
ENTRY_POINTS = {
    "cell_gm": lambda tables, sizes, sense, corner: fcs.cell_gm(tables, sizes, corner, 20e-6),
    "cell_point": lambda tables, sizes, sense, corner: fcs.cell_point(tables, sizes, corner, CORNERS[corner][2],
                                                                      20e-6, 2.2),
    "headroom": lambda tables, sizes, sense, corner: fcs.headroom(tables, sizes, corner),
    "offset": lambda tables, sizes, sense, corner: fcs.offset_three_sigma(tables, sizes, corner, 20e-6, CONSTANTS),
    "budget": lambda tables, sizes, sense, corner: cmfb.budget(tables, sizes, sense, corner, CORNERS[corner][2],
                                                               20e-6, CONSTANTS),
}


@pytest.mark.parametrize("entry", list(ENTRY_POINTS))
@pytest.mark.parametrize("damage", DAMAGES, ids=[damage.__name__ for damage in DAMAGES])
def test_broken_table_fails_with_the_readers_message(tmp_path, sizes, sense, damage, entry):
    tables, corner, message = broken(tmp_path, damage)
    with pytest.raises(TableError, match=message) as caught:
        ENTRY_POINTS[entry](tables, sizes, sense, corner)
    assert "cannot carry" not in str(caught.value)
    print(f"sizing inputs: {damage.__name__} through {entry}: {caught.value}")


@pytest.mark.parametrize("damage", [garbled_line, zero_current], ids=["garbled_line", "zero_current"])
def test_report_prints_the_readers_message(tmp_path, monkeypatch, capsys, damage):
    tables, _, message = broken(tmp_path, damage)
    monkeypatch.setattr(report, "Tables", lambda: tables)
    assert report.main(["fcs"]) == 1
    assert re.search(message, capsys.readouterr().out)


def test_unreachable_current_cannot_be_carried(tables, sizes):
    with pytest.raises(TableError, match="the nmos pair cannot carry 1e[+]06 uA within the tables"):
        fcs.pair_currents(tables, "nmos", "tt", sizes.nmos_pair, (1.65, 1.65), 1.0)
    with pytest.raises(TableError, match="the pmos pair cannot carry 1e-06 uA within the tables"):
        fcs.pair_currents(tables, "pmos", "tt", sizes.pmos_pair, (1.65, 1.65), 1e-12)


# Off-grid table rows

def test_off_grid_source_bulk_row_is_refused(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(FOLDER, folder)
    set_cell(folder, "nmos_tt.csv", 30, "vsb", "0.3")
    with pytest.raises(TableError, match=r"nmos_tt\.csv line 30 has vsb = 0\.3 V, not one of the swept 0, 0\.6, "
                       r"1\.2 V") as caught:
        Tables(folder).point("nmos", "tt", 8, 0.5, 20e-6)
    print(f"sizing inputs: refused: {caught.value}")
    with pytest.raises(TableError, match=r"line 30 has vsb = 0\.3 V"):
        read(folder / "nmos_tt.csv")


@pytest.mark.parametrize("kind, length", [("nmos", "0.6"), ("nmos", "0.4"), ("pmos", "0.45"), ("pmos", "0.55")])
def test_off_grid_length_row_is_refused(tmp_path, kind, length):
    folder = tmp_path / "tables"
    shutil.copytree(FOLDER, folder)
    set_cell(folder, f"{kind}_tt.csv", 12, "l_um", length)
    with pytest.raises(TableError, match=rf"{kind}_tt\.csv line 12 has l_um = {re.escape(length)} um, not one of "
                       rf"the swept {kind} lengths") as caught:
        Tables(folder).point(kind, "tt", 8, 0.5, 20e-6)
    print(f"sizing inputs: refused: {caught.value}")


def test_committed_tables_read():
    for kind in LENGTHS:
        for corner in CORNERS:
            groups = read(FOLDER / f"{kind}_{corner}.csv")
            assert {length for length, _ in groups} == set(LENGTHS[kind])


# Mismatch constants

NMOS_ROW = "sg13_hv_nmos,10,1,120,1,2.8439,6.3592,0.4122"
PMOS_ROW = "sg13_hv_pmos,10,1,120,2,2.0047,4.4827,0.2906"


@pytest.mark.parametrize("avt, error, column", [
    ("nan", "0.2906", "avt_mv_um"),
    ("inf", "0.2906", "avt_mv_um"),
    ("-4.4827", "0.2906", "avt_mv_um"),
    ("0", "0.2906", "avt_mv_um"),
    ("4.4827", "-0.2906", "avt_error_mv_um"),
    ("4.4827", "nan", "avt_error_mv_um"),
    ("4.4827", "inf", "avt_error_mv_um"),
], ids=["nan", "infinite", "negative", "zero", "negative_error", "nan_error", "infinite_error"])
def test_bad_mismatch_constant_is_refused(tmp_path, avt, error, column):
    path = tmp_path / "mismatch.csv"
    row = f"sg13_hv_pmos,10,1,120,2,2.0047,{avt},{error}"
    path.write_text(f"# generated\n{','.join(CONSTANT_COLUMNS)}\n{NMOS_ROW}\n{row}\n")
    with pytest.raises(ValueError, match=rf"^{re.escape(str(path))} line 4: {column} of sg13_hv_pmos is ") as caught:
        read_constants(path)
    print(f"sizing inputs: refused: {caught.value}")


def test_zero_sampling_error_is_kept(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(f"# generated\n{','.join(CONSTANT_COLUMNS)}\n{NMOS_ROW}\nsg13_hv_pmos,10,1,120,2,2.0047,4.4827,0\n")
    assert read_constants(path)["pmos"] == (4.4827, 0.0)


def test_committed_constants_read():
    constants = read_constants()
    assert all(avt > 0 and error >= 0 for avt, error in constants.values())


# Sizes

FCS_FIELDS = {"nmos_pair": "nmos", "pmos_pair": "pmos", "nmos_unit": "nmos", "pmos_unit": "pmos",
              "cascode": "nmos", "steering": "pmos", "dump_cascode": "pmos"}
SENSE_FIELDS = {"input": "nmos", "load": "pmos", "tail_unit": "nmos"}
FIELDS = [(FcsSizes, name, kind) for name, kind in FCS_FIELDS.items()] + \
         [(cmfb.SenseSizes, name, kind) for name, kind in SENSE_FIELDS.items()]
FIELD_IDS = [name for _, name, _ in FIELDS]


def changed(cls, name, size):
    return replace(cls(), **{name: size})


def a_length(kind):
    return LENGTHS[kind][1]


@pytest.mark.parametrize("cls, name, kind", FIELDS, ids=FIELD_IDS)
@pytest.mark.parametrize("width", [math.nan, math.inf, -math.inf, -8.0, 0.0, 10 ** 400, "8", None, True],
                         ids=["nan", "inf", "minus_inf", "negative", "zero", "huge_int", "string", "none", "bool"])
def test_bad_width_names_field(cls, name, kind, width):
    with pytest.raises(ValueError, match=rf"^{name}: the width ") as caught:
        changed(cls, name, Size(width, a_length(kind)))
    print(f"sizing inputs: refused: {caught.value}")


@pytest.mark.parametrize("cls, name, kind", FIELDS, ids=FIELD_IDS)
def test_width_bounds_both_sides(cls, name, kind):
    length = a_length(kind)
    with pytest.raises(ValueError, match=rf"^{name}: the width 0.299 um is under the sg13_hv_{kind} minimum of "
                       r"0.3 um"):
        changed(cls, name, Size(0.299, length))
    with pytest.raises(ValueError, match=rf"^{name}: the width 560.001 um is over the 560 um"):
        changed(cls, name, Size(WIDTH_MAX_UM + 0.001, length))
    assert getattr(changed(cls, name, Size(0.3, length)), name) == Size(0.3, length)
    assert getattr(changed(cls, name, Size(WIDTH_MAX_UM, length)), name) == Size(WIDTH_MAX_UM, length)


@pytest.mark.parametrize("cls, name, kind", FIELDS, ids=FIELD_IDS)
@pytest.mark.parametrize("length", [0.6, 0.55, 0.45, 0.4, 3.0, math.nan, math.inf, -0.5, 0.0, "0.5"])
def test_length_off_the_tables_names_field(cls, name, kind, length):
    if length in LENGTHS[kind]:
        assert getattr(changed(cls, name, Size(8.0, length)), name).l == length
        return
    with pytest.raises(ValueError, match=rf"^{name}: the length ") as caught:
        changed(cls, name, Size(8.0, length))
    print(f"sizing inputs: refused: {caught.value}")


@pytest.mark.parametrize("cls, name, kind", FIELDS, ids=FIELD_IDS)
def test_every_table_length_is_taken(cls, name, kind):
    for length in LENGTHS[kind]:
        assert getattr(changed(cls, name, Size(8.0, length)), name).l == length


@pytest.mark.parametrize("cls, name", [(FcsSizes, "nmos_pair"), (FcsSizes, "steering"), (cmfb.SenseSizes, "load")])
@pytest.mark.parametrize("size", [(8.0, 0.5), None, 8.0], ids=["tuple", "none", "number"])
def test_size_that_is_not_a_size_names_field(cls, name, size):
    with pytest.raises(ValueError, match=rf"^{name}: .* is not a Size"):
        changed(cls, name, size)


def test_cascodes_may_be_left_out():
    sizes = FcsSizes(cascode=None, dump_cascode=None)
    assert sizes.cascode is None and sizes.dump_cascode is None


@pytest.mark.parametrize("current", [math.nan, math.inf, -40e-6, 0.0, 0.5e-6, 1e-3, 40, "40e-6"])
def test_bad_sense_current_names_field(current):
    with pytest.raises(ValueError, match=r"^current: "):
        cmfb.SenseSizes(current=current)


def test_scaled_pairs_of_the_pair_table_are_taken(sizes):
    widest = fcs.scale_pairs(sizes, max(fcs.PAIR_WIDTHS) / sizes.nmos_pair.w)
    assert widest.pmos_pair.w <= WIDTH_MAX_UM


# Unknown corner: one message from every entry point

CORNER_ENTRY_POINTS = {
    "Corner": lambda tables, sizes, sense: Corner("nokit", 3.3),
    "cell_gm": lambda tables, sizes, sense: fcs.cell_gm(tables, sizes, "nokit", 20e-6),
    "headroom": lambda tables, sizes, sense: fcs.headroom(tables, sizes, "nokit"),
    "cell_point": lambda tables, sizes, sense: fcs.cell_point(tables, sizes, "nokit", 3.3, 20e-6, 2.2),
    "pair_currents": lambda tables, sizes, sense: fcs.pair_currents(tables, "nmos", "nokit", sizes.nmos_pair,
                                                                    (1.65, 1.65), 40e-6),
    "offset_three_sigma": lambda tables, sizes, sense: fcs.offset_three_sigma(tables, sizes, "nokit", 20e-6,
                                                                              CONSTANTS),
    "flatness": lambda tables, sizes, sense: fcs.flatness(tables, sizes, "nokit"),
    "output_conductance": lambda tables, sizes, sense: fcs.output_conductance(tables, sizes, "nokit", 20e-6),
    "beta": lambda tables, sizes, sense: fcs.beta(tables, sizes, "nokit", 1.5),
    "sense_point": lambda tables, sizes, sense: cmfb.sense_point(tables, sense, "nokit", 3.3),
    "level_sigma": lambda tables, sizes, sense: cmfb.level_sigma(tables, sizes, sense, "nokit", 3.3, CONSTANTS),
    "budget": lambda tables, sizes, sense: cmfb.budget(tables, sizes, sense, "nokit", 3.3, 20e-6, CONSTANTS),
    "loop": lambda tables, sizes, sense: cmfb.loop(tables, sizes, sense, "nokit", 3.3, 20e-6),
    "Tables.point": lambda tables, sizes, sense: tables.point("nmos", "nokit", 8, 0.5, 20e-6),
}


@pytest.mark.parametrize("entry", list(CORNER_ENTRY_POINTS))
def test_unknown_corner_gives_one_message(tables, sizes, sense, entry):
    with pytest.raises(TableError) as caught:
        CORNER_ENTRY_POINTS[entry](tables, sizes, sense)
    assert str(caught.value) == NOKIT
    print(f"sizing inputs: {entry}: {caught.value}")


@pytest.mark.parametrize("vdd", [math.nan, math.inf, 0.0, -3.3, 10 ** 400, "3.3"])
def test_corner_refuses_bad_supply(vdd):
    with pytest.raises(ValueError, match=r"^vdd: "):
        Corner("tt", vdd)


def test_every_corner_of_the_sizing_is_taken():
    assert [corner.name for corner in fcs.corners()] == list(CORNERS)

"""Differential pair"""

import gdstk
import pytest

from grismo.cells import catalogue
from nets import device_lines, differences, measure_nets, measure_tracks, renamed

CELLS = [name for name in catalogue() if name.startswith("diffpair")]
PAIRS = (("da", "db"), ("ga", "gb"))


# Schematic

@pytest.mark.parametrize("name", CELLS)
def test_device_count(built, name):
    cell, params, ports, _ = built[name]
    lines = device_lines(cell, ports)
    expected = 2 * params.fingers + 2 * params.dummies * len(params.rows)
    print(f"pair: {name} has {len(lines)} devices, {expected} expected")
    assert len(lines) == expected


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("group", ("a", "b"))
def test_group_fingers(built, name, group):
    cell, params, ports, _ = built[name]
    lines = device_lines(cell, ports)
    drain, gate = "d" + group, "g" + group
    assert sum(1 for line in lines if line[0] == drain and line[1] == gate) == params.fingers
    assert sum(1 for line in lines if drain in line or gate in line) == params.fingers


# Wiring symmetry

@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("first, second", PAIRS, ids=["drains", "gates"])
def test_wiring_symmetry(built, name, first, second):
    _, _, _, path = built[name]
    wiring = measure_nets(path, (first, second))
    for net in (first, second):
        print(f"pair: {name} {net}: {wiring[net]}")
    assert differences(wiring, first, second) == []


def write_control(path):
    """Write two labelled Metal2 nets, da and db, where db has one Via1 more than da."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("control")
    for name, y, vias in (("da", 0.0, (0.5,)), ("db", 2.0, (0.5, 2.5))):
        cell.add(gdstk.rectangle((0, y), (4, y + 0.4), layer=8, datatype=0))
        cell.add(gdstk.rectangle((0, y), (4, y + 0.4), layer=10, datatype=0))
        for x in vias:
            cell.add(gdstk.rectangle((x, y + 0.105), (x + 0.19, y + 0.295), layer=19, datatype=0))
        cell.add(gdstk.Label(name, (2, y + 0.2), layer=10, texttype=25))
    library.write_gds(str(path))


@pytest.mark.parametrize("first, second", (("da", "db"), ("db", "da")))
def test_symmetry_measurement_finds_extra_via(tmp_path, first, second):
    path = tmp_path / "control.gds"
    write_control(path)
    wiring = measure_nets(path, (first, second))
    found = differences(wiring, first, second)
    print(f"pair: control {first} against {second}: {found}")
    assert len(found) == 1 and found[0].startswith("Via1 count")


def test_measurement_needs_gds(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_nets(tmp_path / "missing.gds", ("da", "db"))


# Mirrored tracks

@pytest.mark.parametrize("name", CELLS)
def test_tracks_are_mirrored(built, name):
    _, _, _, path = built[name]
    tracks = measure_tracks(path)
    for net in ("da", "db", "ga", "gb"):
        print(f"pair: {name} {net}: {tracks[net]}")
    to_a = {"db": "da", "gb": "ga"}
    for first, second in PAIRS:
        assert renamed(tracks[first], to_a) == renamed(tracks[second], to_a)
    assert all(set(pair) & {"s"} for pair in tracks["da"].neighbours + tracks["db"].neighbours)


def write_rows_control(path, first, second):
    """Write one row of two fingers with a track of net first 1 um below it and one of second 2 um below."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("rows_control")
    cell.add(gdstk.rectangle((0, 0), (4, 2), layer=1, datatype=0))
    for x in (1, 3):
        cell.add(gdstk.rectangle((x - 0.25, -0.2), (x + 0.25, 2.2), layer=5, datatype=0))
    for name, y in ((first, -1.0), (second, -2.0)):
        cell.add(gdstk.rectangle((-1, y - 0.2), (5, y + 0.2), layer=10, datatype=0))
        cell.add(gdstk.Label(name, (2, y), layer=10, texttype=25))
    library.write_gds(str(path))


@pytest.mark.parametrize("first, second", (("da", "db"), ("db", "da")))
def test_track_measurement_finds_unequal_distances(tmp_path, first, second):
    path = tmp_path / "rows_control.gds"
    write_rows_control(path, first, second)
    tracks = measure_tracks(path)
    print(f"pair: control {first} {tracks[first]}, {second} {tracks[second]}")
    assert tracks[first].distances == (1.0,) and tracks[second].distances == (2.0,)
    assert renamed(tracks["da"], {"db": "da"}) != renamed(tracks["db"], {"db": "da"})


def test_track_measurement_needs_gds(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_tracks(tmp_path / "missing.gds")


def test_track_measurement_needs_rows(tmp_path):
    path = tmp_path / "no_rows.gds"
    write_control(path)
    with pytest.raises(LookupError, match="no gate"):
        measure_tracks(path)

"""MIM capacitor arrays"""

import klayout.db as kdb
import pytest

from cases.capacitor_cases import write_capacitor_case
from grismo.cells import catalogue
from grismo.check.geometry import check, distance_nm
from grismo.layout import rules
from grismo.layout.capacitor import caparray
from grismo.params import CapArray, centroid, split_column_pattern

CAPACITORS = [name for name in catalogue() if name.startswith("capmim_")]

# A 2 x 2 array of active units in its dummy ring, top row first
RING = ["....", ".AB.", ".BA.", "...."]


def run(tmp_path, **case):
    """Write a hand-made array, check it and print what was found."""
    report = check(write_capacitor_case(tmp_path / "case.gds", **case))
    print(f"capacitor test: {case}: worst {distance_nm(report):.3f} nm, faults {report.faults}")
    return report


# Parameters

@pytest.mark.parametrize("rows, columns", [(2, 2), (4, 4), (6, 6), (2, 6)])
def test_pattern_shares_columns_and_centroid(rows, columns):
    pattern = split_column_pattern(rows, columns)
    print(f"capacitor test: {rows} x {columns}: {' / '.join(reversed(pattern))}")
    for column in range(columns):
        letters = [row[column] for row in pattern]
        assert letters.count("A") == letters.count("B") == rows // 2
    assert centroid(pattern, "A") == centroid(pattern, "B")


@pytest.mark.parametrize("rows, columns, key", [(3, 4, "rows"), (1, 2, "rows"), (4, 3, "columns"),
                                                (2, 3, "columns")])
def test_pattern_needs_even_rows_and_columns(rows, columns, key):
    with pytest.raises(ValueError, match=rf"^{key}: an odd count .* centroid needs an even number of {key}") as caught:
        CapArray("capmim_x", rows, columns)
    print(f"capacitor test: {rows} x {columns} refused: {caught.value}")


def test_odd_columns_move_the_centroids_apart():
    # Show what the error of an odd column count says: lower ABA and upper BAB put A below B
    lower = "ABA"
    upper = "BAB"
    assert centroid((lower, upper), "A")[1] == pytest.approx(1 / 3)
    assert centroid((lower, upper), "B")[1] == pytest.approx(2 / 3)


@pytest.mark.parametrize("unit, message", [(6.995, "outside"), (75.005, "outside"), (7.002, "grid"),
                                           ("seven", "length")])
def test_unit_outside_its_range_or_grid_fails(unit, message):
    with pytest.raises(ValueError, match=message):
        CapArray("capmim_x", 2, 2, unit=unit)


@pytest.mark.parametrize("unit", [7.0, 75.0])
def test_unit_at_its_limits_passes(unit):
    assert CapArray("capmim_x", 2, 2, unit=unit).unit_nm == round(unit * 1000)


@pytest.mark.parametrize("rows", [0, -2, 2.0, True])
def test_rows_must_be_a_positive_whole_number(rows):
    with pytest.raises(ValueError, match="rows"):
        CapArray("capmim_x", rows, 2)


# Built cells

@pytest.mark.parametrize("name", CAPACITORS)
def test_built_array_passes_the_geometric_check(built, name):
    _, params, _, path = built[name]
    report = check(path)
    active = params.rows * params.columns
    dummies = (params.rows + 2) * (params.columns + 2) - active
    print(f"capacitor test: {name}: {len(report.fingers)} units, worst {distance_nm(report):.3f} nm")
    assert report.passed, report.faults
    assert report.kind == "mim"
    assert sorted(report.groups) == ["top_a:bottom", "top_b:bottom"]
    assert [report.groups[group][3] for group in sorted(report.groups)] == [active // 2, active // 2]
    assert sum(unit.dummy for unit in report.fingers) == dummies


@pytest.mark.parametrize("name", CAPACITORS)
def test_schematic_lists_every_unit(built, name):
    cell, params, ports, _ = built[name]
    active = params.rows * params.columns
    nets = [device.terminals for device in cell.devices]
    print(f"capacitor test: {name}: {len(nets)} devices")
    assert ports == ("top_a", "top_b", "bottom")
    assert all(device.model == "cap_cmim" and dict(device.params) == {"w": "7u", "l": "7u"}
               for device in cell.devices)
    assert nets.count(("top_a", "bottom")) == nets.count(("top_b", "bottom")) == active // 2
    assert nets.count(("bottom", "bottom")) == len(nets) - active


def extract_top_plates(path):
    """Return the layout, extractor, layers and circuit of a built array, traced from the MIM to TopMetal2."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name)
              for name, spec in (("mim", rules.MIM), ("vmim", rules.VMIM), ("topmetal1", rules.TOPMETAL1),
                                 ("topvia2", rules.TOPVIA2), ("topmetal2", rules.TOPMETAL2))}
    text = extractor.make_text_layer(layout.layer(*rules.TOPMETAL2_TEXT), "text")
    for name in layers:
        extractor.connect(layers[name])
    for lower, upper in (("mim", "vmim"), ("vmim", "topmetal1"), ("topmetal1", "topvia2"),
                         ("topvia2", "topmetal2")):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["topmetal2"], text)
    extractor.extract_netlist()
    return layout, extractor, layers, extractor.netlist().circuit_by_name(top.name)


def routing(path):
    """Return {net: (TopMetal1 area, TopMetal2 area, TopVia2 count)} of a built array, areas in um^2."""
    layout, extractor, layers, circuit = extract_top_plates(path)
    found = {}
    for name in ("top_a", "top_b"):
        net = circuit.net_by_name(name)
        shapes = {layer: extractor.shapes_of_net(net, layers[layer], True).merged()
                  for layer in ("topmetal1", "topmetal2", "topvia2")}
        found[name] = (shapes["topmetal1"].area() * layout.dbu ** 2, shapes["topmetal2"].area() * layout.dbu ** 2,
                       shapes["topvia2"].count())
    return found


@pytest.mark.parametrize("name", CAPACITORS)
def test_both_groups_have_one_routing(built, name):
    found = routing(built[name][3])
    print(f"capacitor test: {name}: TopMetal1, TopMetal2 (um^2) and TopVia2 of each group {found}")
    assert found["top_a"] == found["top_b"]
    assert found["top_a"][2] > 0


@pytest.mark.parametrize("name", CAPACITORS)
def test_no_strap_crosses_a_unit_of_the_other_group(built, name):
    path = built[name][3]
    report = check(path)
    layout, extractor, layers, circuit = extract_top_plates(path)
    for group, other in (("top_a", "top_b"), ("top_b", "top_a")):
        units = kdb.Region()
        for unit in report.fingers:
            if unit.gate == other:
                units.insert(kdb.Box(unit.left, unit.bottom, unit.right, unit.top))
        straps = extractor.shapes_of_net(circuit.net_by_name(group), layers["topmetal2"], True)
        overlap = (straps & units).area() * layout.dbu ** 2
        print(f"capacitor test: {name}: {group} TopMetal2 over {units.count()} units of {other}: {overlap} um^2")
        assert units.count() > 0
        assert overlap == 0


@pytest.mark.parametrize("unit", [7.0, 10.0])
def test_top_plates_keep_their_space_at_any_unit_size(tmp_path, unit):
    # The PCell's plate sits 350 nm inside a 7 um MIM but 40 nm outside a 10 um one
    cell = caparray(CapArray("capmim_x", 2, 2, unit=unit))
    path = tmp_path / "capmim_x.gds"
    cell.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    plates = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*rules.TOPMETAL1)))
    close = plates.space_check(rules.TOPMETAL1_SPACE)
    print(f"capacitor test: {unit} um units: {close.count()} TopMetal1 spaces under"
          f" {rules.TOPMETAL1_SPACE} nm")
    assert close.is_empty()


# Hand-made arrays

def test_hand_made_array_passes(tmp_path):
    report = run(tmp_path, rows=RING)
    assert report.passed
    assert distance_nm(report) == 0


def test_unit_moved_one_grid_step_passes(tmp_path):
    # Moving one of two A units by 10 nm moves the A centroid by 5 nm
    report = run(tmp_path, rows=RING, shifts={(1, 1): 10})
    assert distance_nm(report) == pytest.approx(5.0, abs=1e-9)
    assert report.passed


@pytest.mark.parametrize("place", [(1, 1), (1, 2)], ids=["A moved", "B moved"])
def test_either_group_past_the_limit_fails(tmp_path, place):
    report = run(tmp_path, rows=RING, shifts={place: 11})
    assert distance_nm(report) == pytest.approx(5.5, abs=1e-9)
    assert any("centroids" in fault and "top_a:bottom" in fault and "top_b:bottom" in fault
               for fault in report.faults)


def test_centroid_against_hand_calculation(tmp_path):
    # Units at an 8000 nm pitch, rows counted from the top of four. A: 7000 x 7000 at (8000, 16000) and
    # 7500 x 7000 at (16000, 8000), centroid x = (49 * 11500 + 52.5 * 19750) / 101.5 = 15767.24 nm and
    # y = (49 * 19500 + 52.5 * 11500) / 101.5 = 15362.07 nm. B: 7000 x 7000 at (16000, 16000) and
    # (8000, 8000), centroid (15500, 15500). Distance hypot(267.24, 137.93) = 300.74 nm.
    report = run(tmp_path, rows=RING, sizes={(2, 2): (7500, 7000)})
    area_a, xa, ya, _ = report.groups["top_a:bottom"]
    area_b, xb, yb, _ = report.groups["top_b:bottom"]
    assert area_a * report.dbu ** 2 == pytest.approx(49 + 52.5)
    assert area_b * report.dbu ** 2 == pytest.approx(98)
    assert (report.nm(xa), report.nm(ya)) == pytest.approx((15767.241, 15362.069), abs=1e-3)
    assert (report.nm(xb), report.nm(yb)) == pytest.approx((15500.0, 15500.0))
    assert distance_nm(report) == pytest.approx(300.737, abs=1e-3)


@pytest.mark.parametrize("rows, fault", [
    (["A...", ".AB.", ".BA.", "...B"], "row 4"),
    ([".A..", ".AB.", ".BA.", "..B."], "column 2"),
], ids=["corner", "edge"])
def test_active_unit_in_the_ring_fails(tmp_path, rows, fault):
    report = run(tmp_path, rows=rows)
    assert any(fault in text and "not a dummy" in text for text in report.faults)


def test_unlabelled_group_fails(tmp_path):
    report = run(tmp_path, rows=RING, labels={"top_b": None})
    assert any("the top plate reaches no label" in fault for fault in report.faults)


def test_unlabelled_bottom_plate_fails(tmp_path):
    report = run(tmp_path, rows=RING, labels={"bottom": None})
    assert any("top and bottom plate reaches no label" in fault for fault in report.faults)


def test_two_labels_on_one_group_fail(tmp_path):
    report = run(tmp_path, rows=RING, extra={"top_a": "top_b"})
    assert any("one net carries the labels top_a,top_b" in fault for fault in report.faults)


def test_one_label_on_two_groups_fails(tmp_path):
    # Both buses named top_b: the units of both groups would otherwise count as one group
    report = run(tmp_path, rows=RING, labels={"top_a": "top_b"})
    assert any("the label top_b names 2 separate nets" in fault for fault in report.faults)

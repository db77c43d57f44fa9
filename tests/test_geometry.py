"""Geometric check"""

import math

import klayout.db as kdb
import pytest

from cases.geometry_cases import SIDES, write_case, write_empty_ring
from grismo.cells import catalogue
from grismo.check import geometry
from grismo.check.geometry import (RING_CONTACT_GAP_LIMIT_NM, GeometryError, check, distance_nm, innermost,
                                   longest_stretch, table, worst_pair)


def run(tmp_path, **case):
    """Write a hand-made case, check it and print what was found."""
    report = check(write_case(tmp_path / "case.gds", **case))
    print(f"geometry test: {case}: worst {distance_nm(report):.3f} nm, contact gap {gap_nm(report)} nm,"
          f" faults {report.faults}")
    return report


def gap_nm(report):
    """Return the longest ring stretch without a contact in nm, or None without a ring."""
    return None if report.contact_gap is None else report.nm(report.contact_gap)


# Built cells; the capacitor arrays have no guard ring and are checked in test_capacitor

@pytest.mark.parametrize("name", [name for name in catalogue() if not name.startswith("capmim_")])
def test_catalogue_cell_passes(built, name):
    _, _, _, path = built[name]
    report = check(path)
    print(f"geometry test: {name}: {len(report.fingers)} fingers, {len(report.groups)} groups,"
          f" worst {distance_nm(report):.3f} nm, ring {report.ring}, contact gap {gap_nm(report)} nm")
    assert report.passed, report.faults
    assert report.ring and report.bulk == "b"
    assert gap_nm(report) <= RING_CONTACT_GAP_LIMIT_NM


# Centroids

def test_centroids_one_grid_step_apart_pass(tmp_path):
    # Moving one of two A fingers by 10 nm moves the A centroid by 5 nm
    report = run(tmp_path, rows=[".ABBA."], shifts={(0, 1): 10})
    assert distance_nm(report) == pytest.approx(5.0, abs=1e-9)
    assert report.passed


@pytest.mark.parametrize("shift, distance", [(11, 5.5), (20, 10.0)])
def test_centroids_past_the_limit_fail(tmp_path, shift, distance):
    report = run(tmp_path, rows=[".ABBA."], shifts={(0, 1): shift})
    assert distance_nm(report) == pytest.approx(distance, abs=1e-9)
    assert any("centroids" in fault and "ga:da,s" in fault and "gb:db,s" in fault for fault in report.faults)


@pytest.mark.parametrize("column", [1, 2], ids=["A moved", "B moved"])
def test_either_group_moved_fails(tmp_path, column):
    report = run(tmp_path, rows=[".ABBA."], shifts={(0, column): 20})
    assert distance_nm(report) == pytest.approx(10.0, abs=1e-9)
    assert not report.passed


@pytest.mark.parametrize("shifts", [{(0, 1): 20, (0, 3): -10}, {(0, 1): -10, (0, 3): 20}],
                         ids=["A out, C in", "A in, C out"])
def test_worst_of_three_groups_in_both_orders(tmp_path, shifts):
    # A and C move apart by 10 and 5 nm either way; B stays, so A to C is the worst pair at 15 nm
    report = run(tmp_path, rows=[".ABCCBA."], shifts=shifts)
    assert distance_nm(report) == pytest.approx(15.0, abs=1e-9)
    assert report.worst[1:] == ("ga:da,s", "gc:dc,s")
    assert not report.passed


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_pair_does_not_follow_the_order_given(order):
    points = {"a": (0, 0), "b": (3, 4), "c": (0, 1)}
    centroids = {name: points[name] for name in order}
    assert worst_pair(centroids) == (25, "a", "b")
    assert worst_pair({"a": (0, 0)}) == ()


def test_centroid_against_hand_calculation(tmp_path):
    # Row .ABBA. at a 1500 nm pitch: A at x = 1500 and 6000 nm, B at 3000 and 4500 nm, gates 500 nm long
    # rising from y = 0 by their width. A: widths 2000 and 2000, centroid (3750, 1000) nm.
    # B: width 1000 at 3000 and 3000 at 4500, so x = (1000 * 3000 + 3000 * 4500) / 4000 = 4125 and
    # y = (1000 * 500 + 3000 * 1500) / 4000 = 1250. Distance sqrt(375^2 + 250^2) = 450.69 nm.
    report = run(tmp_path, rows=[".ABBA."], widths={(0, 2): 1000, (0, 3): 3000})
    area_a, xa, ya, count_a = report.groups["ga:da,s"]
    area_b, xb, yb, count_b = report.groups["gb:db,s"]
    assert (count_a, count_b) == (2, 2)
    assert area_a * report.dbu ** 2 == pytest.approx(2 * 0.5 * 2.0)
    assert area_b * report.dbu ** 2 == pytest.approx(0.5 * 1.0 + 0.5 * 3.0)
    assert (report.nm(xa), report.nm(ya)) == pytest.approx((3750.0, 1000.0))
    assert (report.nm(xb), report.nm(yb)) == pytest.approx((4125.0, 1250.0))
    assert distance_nm(report) == pytest.approx(math.hypot(375, 250), abs=1e-6)


# Guard ring

@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_gap_of_one_grid_step_fails(tmp_path, layer):
    report = run(tmp_path, rows=[".ABBA."], gaps={layer: 5})
    assert report.faults == [f"guard ring: {layer} is not one closed loop round every device"]


def test_ring_of_abutting_pieces_passes(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], gaps={"Activ": 0, "Metal1": 0})
    assert report.passed


def test_ring_of_overlapping_segments_passes(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], overlap=True)
    assert report.passed and report.ring == "p+"


def test_n_well_ring_is_named(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], ring="n")
    assert report.passed and report.ring == "n-well"


@pytest.mark.parametrize("inner, outer", [("p", "n"), ("n", "p")])
def test_inner_of_two_rings_is_the_guard_ring(tmp_path, inner, outer):
    report = run(tmp_path, rows=[".ABBA."], ring=inner, second_ring=outer)
    assert report.passed
    assert (report.ring, report.bulk) == ({"p": "p+", "n": "n-well"}[inner], "b")


def test_innermost_does_not_follow_the_order_given():
    def loop(size):
        hole = kdb.Polygon(kdb.Box(0, 0, size, size))
        return (hole, hole)

    small, large = loop(1000), loop(2000)
    assert innermost([small, large]) is small
    assert innermost([large, small]) is small


def test_no_ring_fails(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], ring=None)
    assert any("Activ is not one closed loop" in fault for fault in report.faults)
    assert any("Metal1 is not one closed loop" in fault for fault in report.faults)


def test_finger_outside_the_ring_fails(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], outside=".A.")
    assert any("Activ is not one closed loop round every device" in fault for fault in report.faults)


def test_empty_ring(tmp_path):
    assert check(write_empty_ring(tmp_path / "ring.gds")).passed
    report = check(write_empty_ring(tmp_path / "open.gds", gaps={"Activ": 5}))
    assert report.faults == ["guard ring: Activ is not one closed loop round every device"]


# Guard ring contacts

LIMIT_TEXT = f"limit {RING_CONTACT_GAP_LIMIT_NM / 1000:.3f} um"


def test_regular_contacts_pass(tmp_path):
    report = run(tmp_path, rows=[".ABBA."])
    assert report.passed
    assert gap_nm(report) <= RING_CONTACT_GAP_LIMIT_NM


@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    report = run(tmp_path, rows=[".ABBA."], bare=(side,))
    assert len(report.faults) == 1
    assert report.faults[0].startswith(f"guard ring: the {side} side has ")
    assert report.faults[0].endswith(LIMIT_TEXT)


def test_ring_without_contacts_fails_on_every_side(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], contacts=False)
    assert [fault.split(" side ")[0] for fault in report.faults] == [f"guard ring: the {side}" for side in SIDES]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("stretch, passes", [(800, True), (805, False)], ids=["at the limit", "past the limit"])
def test_stretch_at_and_past_the_limit(tmp_path, side, stretch, passes):
    report = run(tmp_path, rows=[".ABBA."], stretch={side: stretch})
    assert gap_nm(report) == pytest.approx(stretch)
    if passes:
        assert report.passed
    else:
        assert len(report.faults) == 1
        assert report.faults[0].startswith(f"guard ring: the {side} side has 0.805 um without a contact joining"
                                           " Activ and Metal1, at ")
        assert report.faults[0].endswith(LIMIT_TEXT)


@pytest.mark.parametrize("stretch", [{"left": 1000, "right": 1200}, {"left": 1200, "right": 1000}],
                         ids=["larger right", "larger left"])
def test_larger_of_two_stretches_is_kept(tmp_path, stretch):
    report = run(tmp_path, rows=[".ABBA."], stretch=stretch)
    assert gap_nm(report) == pytest.approx(1200)
    assert [fault.split(" um without")[0] for fault in report.faults] == [
        f"guard ring: the left side has {stretch['left'] / 1000:.3f}",
        f"guard ring: the right side has {stretch['right'] / 1000:.3f}"]


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
@pytest.mark.parametrize("notch, part", [("outside", "outline"), ("inside", "hole")])
def test_notched_ring_is_not_read(tmp_path, layer, notch, part):
    report = run(tmp_path, rows=[".ABBA."], notch={layer: notch})
    assert report.faults == [f"guard ring: the {part} of the {layer} loop is not a rectangle, and the contact check"
                             " reads rectangular rings only"]
    assert report.contact_gap is None


@pytest.mark.parametrize("covered, expected", [
    ([(100, 200), (500, 600)], (400, 600, 1000)),
    ([(500, 600), (100, 200)], (400, 600, 1000)),
    ([(300, 400), (700, 800)], (300, 0, 300)),
    ([(0, 400), (200, 900)], (100, 900, 1000)),
    ([], (1000, 0, 1000)),
])
def test_longest_stretch_counts_both_ends(covered, expected):
    print(f"geometry test: stretch of 0 to 1000 beside {covered}: {longest_stretch(0, 1000, covered)}")
    assert longest_stretch(0, 1000, covered) == expected


def test_table_marks_what_was_not_measured(tmp_path):
    ring = check(write_empty_ring(tmp_path / "ring.gds"))
    bare = check(write_case(tmp_path / "bare.gds", rows=[".ABBA."], ring=None, name="bare"))
    lines = table([ring, bare]).splitlines()
    print("\n".join(lines))
    assert lines[1].split()[-3:] == ["none", "0.540", "pass"]
    assert lines[2].split()[-3:] == ["0.000", "-", "FAIL"]


# Dummies

@pytest.mark.parametrize("rows, side", [([".ABBA"], "right"), (["ABBA."], "left")])
def test_row_end_without_dummy_fails(tmp_path, rows, side):
    report = run(tmp_path, rows=rows)
    assert len(report.faults) == 1
    assert f"the {side} end finger is group" in report.faults[0]


def test_lower_row_end_without_dummy_fails(tmp_path):
    # Rows are counted from the bottom, and the case draws its second row below the first
    report = run(tmp_path, rows=[".ABBA.", ".BAAB"])
    assert report.rows == 2
    assert report.faults == ["row 1 at y = -13.000 um: the right end finger is group gb:db,s, not a dummy"]


def test_two_rows_pass(tmp_path):
    report = run(tmp_path, rows=[".ABBA.", ".BAAB."])
    assert report.passed and report.rows == 2 and distance_nm(report) == 0


# Inputs that can't be judged

def test_unlabelled_gate_fails(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], missing=("gb",))
    assert sum("terminal G reaches no label" in fault for fault in report.faults) == 2


def test_two_labels_on_one_finger_net_fail(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], extra={"da": "db"})
    assert sum("one net carries the labels da,db" in fault for fault in report.faults) == 2


def test_two_labels_on_the_ring_fail(tmp_path):
    report = run(tmp_path, rows=[".ABBA."], extra={"ring": "s"})
    assert report.faults == ["guard ring: the Metal1 loop carries the labels b,s"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        check(tmp_path / "missing.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 4)
    with pytest.raises(GeometryError, match="can't be read"):
        check(path)


def test_gds_without_labels_fails(tmp_path):
    with pytest.raises(GeometryError, match="no port label"):
        check(write_case(tmp_path / "bare.gds", rows=[".ABBA."], labels=False))


def test_command_exit_status(tmp_path, capsys):
    good = write_case(tmp_path / "good.gds", rows=[".ABBA."])
    moved = write_case(tmp_path / "moved.gds", rows=[".ABBA."], shifts={(0, 1): 20})
    assert geometry.main([str(good)]) == 0
    assert geometry.main([str(good), str(moved)]) == 1
    assert geometry.main([str(tmp_path / "missing.gds")]) == 1
    output = capsys.readouterr().out
    assert "geometry: FAIL case: groups ga:da,s and gb:db,s: centroids 10.0 nm apart" in output
    assert "geometry: FAIL missing: no GDS" in output

"""Rule check"""

import math

import pytest

from cases.rules_cases import (TIE, beside, wide_line, write_latchup_case, write_metal_case, write_notch_case,
                               write_ring_case, write_space_case, write_stub_case, write_two_tops)
from grismo.cells import catalogue
from grismo.check import rules
from grismo.check.rules import TIE_REACH, WIDE_RULES, RuleError, check, circle, describe, wide_spaces

RULES = {rule.name: rule for rule in WIDE_RULES}


def run(path):
    """Check a hand-made case and print what was measured."""
    report = check(path)
    for line in describe(report):
        print(f"rules test: {report.cell} {line}")
    for fault in report.faults:
        print(f"rules test: {report.cell} fault: {fault}")
    return report


def least(report, rule, layer):
    """Return the least space of a rule on a layer, and print it."""
    space = report.spaces[rule, layer]
    print(f"rules test: {rule} {layer}: least {space}")
    return space


# Built cells

@pytest.mark.parametrize("name", list(catalogue()))
def test_catalogue_cell_passes(built, name):
    _, _, _, path = built[name]
    assert rules.main([str(path)]) == 0


# LU.b

@pytest.mark.parametrize("reach, passed", [(19990, True), (20010, False)])
def test_nplus_near_the_reach_of_a_tie(tmp_path, reach, passed):
    # The tie's right edge at x = 0 faces the whole N+ height, so the far N+ edge is reach nm from the tie
    report = run(write_latchup_case(tmp_path / "case.gds", nplus=[(1000, 0, reach, 2000)]))
    assert report.distance == reach
    assert report.passed is passed
    if not passed:
        assert report.faults == ["LU.b: N+ from (20.000, 0.000) um to (20.010, 2.000) um lies farther than"
                                 " 20.000 um from every substrate tie"]


def test_distance_against_hand_calculation(tmp_path):
    # The tie's top right corner is at the origin and the far corner of the N+ square at (12, 15.99) um, so the
    # greatest distance is sqrt(12^2 + 15.99^2) = 19.9920 um
    expected = math.hypot(12000, 15990)
    report = run(write_latchup_case(tmp_path / "case.gds", nplus=[(6000, 9990, 12000, 15990)],
                                    ties=[(-2000, -2000, 0, 0)]))
    print(f"rules test: measured {report.distance} nm, calculated {expected:.2f} nm")
    assert abs(report.distance - expected) <= 2
    assert math.hypot(report.far[0] - 12000, report.far[1] - 15990) < 5
    assert report.passed


def test_farthest_nplus_in_both_orders(tmp_path):
    # N+ 15 um right of the tie's right edge and 18 um left of its left edge, drawn both ways round
    near = (1000, 0, 15000, 2000)
    far = (-20000, 0, -3000, 2000)
    reports = [run(write_latchup_case(tmp_path / f"case{index}.gds", nplus=boxes))
               for index, boxes in enumerate(([near, far], [far, near]))]
    assert [report.distance for report in reports] == [18000, 18000]
    assert reports[0].far == reports[1].far
    assert abs(reports[0].far[0] + 20000) <= 1
    assert all(report.passed for report in reports)


def test_two_far_nplus_areas_fail_alike_in_both_orders(tmp_path):
    # N+ 21 um right and 23 um left of the tie
    right = (1000, 0, 21000, 2000)
    left = (-25000, 0, -3000, 2000)
    reports = [run(write_latchup_case(tmp_path / f"case{index}.gds", nplus=boxes))
               for index, boxes in enumerate(([right, left], [left, right]))]
    assert [report.distance for report in reports] == [23000, 23000]
    assert reports[0].far == reports[1].far
    assert reports[0].faults == reports[1].faults
    assert len(reports[0].faults) == 2


@pytest.mark.parametrize("inner, distance, passed", [(38000, 19000, True), (44000, 22000, False)])
def test_ring_tie_is_measured_from_its_inner_edge(tmp_path, inner, distance, passed):
    # A 2 um N+ square at the centre of the ring: its centre is inner / 2 from each inner edge
    middle = inner // 2
    report = run(write_ring_case(tmp_path / "case.gds", inner, 1000,
                                 nplus=[(middle - 1000, middle - 1000, middle + 1000, middle + 1000)]))
    assert report.ties == 1
    assert report.distance == distance
    assert report.passed is passed


def test_uncontacted_p_plus_is_not_a_tie(tmp_path):
    # N+ 5 um from a p+ area without a contact and no other p+
    report = run(write_latchup_case(tmp_path / "bare.gds", nplus=[(1000, 0, 5000, 2000)], ties=[], bare=[TIE]))
    assert report.ties == 0
    assert report.faults == ["LU.b: N+ outside a well and no substrate tie"]

    # With a contacted tie 25 um away as well, the distance is measured from that one
    report = run(write_latchup_case(tmp_path / "far.gds", nplus=[(1000, 0, 5000, 2000)],
                                    ties=[(-22000, 0, -20000, 2000)], bare=[TIE]))
    assert report.ties == 1
    assert report.distance == 25000
    assert not report.passed


def test_p_plus_inside_a_well_is_not_a_tie(tmp_path):
    report = run(write_latchup_case(tmp_path / "case.gds", nplus=[(1000, 0, 5000, 2000)],
                                    wells=[(-3000, -1000, 500, 3000)]))
    assert report.ties == 0
    assert report.faults == ["LU.b: N+ outside a well and no substrate tie"]


def test_nplus_inside_a_well_is_not_measured(tmp_path):
    report = run(write_latchup_case(tmp_path / "case.gds", nplus=[(1000, 0, 30000, 2000)],
                                    wells=[(500, -500, 30500, 2500)]))
    assert not report.nplus and report.distance is None
    assert describe(report)[0] == "LU.b: no N+ area outside a well, nothing to measure"
    assert report.passed


def test_circle_lies_inside_and_falls_short_by_little():
    polygon = circle(TIE_REACH)
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    shortfall = max(TIE_REACH - abs(x0 * y1 - x1 * y0) / math.hypot(x1 - x0, y1 - y0)
                    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    print(f"rules test: {len(points)} vertices, shortfall {shortfall:.3f} nm at {TIE_REACH} nm")
    assert polygon.is_convex()
    assert all(x * x + y * y <= TIE_REACH ** 2 for x, y in points)
    assert shortfall < 1.2


# Space beside a wide line

@pytest.mark.parametrize("space, passed", [(220, True), (215, False)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, passed):
    report = run(write_space_case(tmp_path / "case.gds", "Metal1", 310, space, 1010))
    found = least(report, "M1.e", "Metal1")
    assert (found.space, found.run) == (space, 1010)
    assert report.passed is passed
    if not passed:
        assert len(report.faults) == 1 and report.faults[0].startswith("M1.e: Metal1 space 0.215 um")


def test_run_of_exactly_one_um_does_not_count(tmp_path):
    report = run(write_space_case(tmp_path / "case.gds", "Metal1", 310, 215, 1000))
    assert report.wide["M1.e", "Metal1"]
    assert least(report, "M1.e", "Metal1") is None
    assert report.passed


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    report = run(write_space_case(tmp_path / "case.gds", "Metal1", 300, 215, 20000))
    assert not report.wide["M1.e", "Metal1"]
    assert least(report, "M1.e", "Metal1") is None
    assert report.passed


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, passed", [(240, True), (235, False)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, layer, space, passed):
    report = run(write_space_case(tmp_path / "case.gds", layer, 400, space, 1010))
    found = least(report, "Mn.e", layer)
    assert (found.space, found.run) == (space, 1010)
    assert report.passed is passed


@pytest.mark.parametrize("layer, rule, narrow_rule", [("Metal1", "M1.f", "M1.e"), ("Metal4", "Mn.f", "Mn.e")])
@pytest.mark.parametrize("space, run_length, passed", [(600, 10010, True), (595, 10010, False), (595, 10000, True)])
def test_space_beside_a_line_wider_than_10_um(tmp_path, layer, rule, narrow_rule, space, run_length, passed):
    report = run(write_space_case(tmp_path / "case.gds", layer, 10010, space, run_length))
    found = least(report, rule, layer)
    if run_length > 10000:
        assert (found.space, found.run) == (space, run_length)
    else:
        assert found is None

    # The narrow rule searches up to twice its 0.22 or 0.24 um only
    assert least(report, narrow_rule, layer) is None
    assert report.passed is passed
    assert all(fault.startswith(rule) for fault in report.faults)


@pytest.mark.parametrize("space, run_length, passed", [(5000, 50010, True), (4995, 50010, False), (4995, 50000, True)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, space, run_length, passed):
    report = run(write_space_case(tmp_path / "case.gds", "TopMetal2", 5010, space, run_length, neighbour=2000))
    found = least(report, "TM2.bR", "TopMetal2")
    if run_length > 50000:
        assert (found.space, found.run) == (space, run_length)
    else:
        assert found is None
    assert report.passed is passed


def test_least_space_in_both_orders(tmp_path):
    # Neighbours at 0.25 um on the left and 0.23 um on the right, drawn both ways round
    line = wide_line(310, 2000)
    left = beside(310, 250, 2000, side="left")
    right = beside(310, 230, 2000)
    reports = [run(write_metal_case(tmp_path / f"case{index}.gds", "Metal1", boxes))
               for index, boxes in enumerate(([line, left, right], [line, right, left]))]
    found = [least(report, "M1.e", "Metal1") for report in reports]
    assert found[0] == found[1]
    assert (found[0].space, found[0].run, found[0].x, found[0].y) == (230, 2000, 425, 1000)


def test_space_and_run_against_hand_calculation(tmp_path):
    # Line from (0, 0) to (310, 3300) nm and neighbour from (525, 2200) to (725, 4000) nm. The space is
    # 525 - 310 = 215 nm, the run min(3300, 4000) - max(0, 2200) = 1100 nm, and the gap's centre is at
    # ((310 + 525) / 2, (2200 + 3300) / 2) = (417.5, 2750) nm
    path = write_metal_case(tmp_path / "case.gds", "Metal1", [(0, 0, 310, 3300), (525, 2200, 725, 4000)])
    layout, top = rules.read_layout(path)
    wide, spaces = wide_spaces(rules.region(layout, top, rules.METAL1), RULES["M1.e"])
    print(f"rules test: wide part {wide}, spaces {spaces}")
    assert wide and len(spaces) == 1
    assert spaces[0].space == pytest.approx(215)
    assert spaces[0].run == pytest.approx(1100)
    assert (spaces[0].x, spaces[0].y) == pytest.approx((417.5, 2750))


def test_space_across_a_notch_of_one_shape(tmp_path):
    report = run(write_notch_case(tmp_path / "case.gds", "Metal1", wide=310, narrow=200, space=215, run=1500))
    found = least(report, "M1.e", "Metal1")
    assert (found.space, found.run) == (215, 1500)
    assert not report.passed


@pytest.mark.parametrize("wide_length, passed", [(900, True), (1100, False)])
def test_run_counts_only_beside_the_wide_part(tmp_path, wide_length, passed):
    # The neighbour runs 0.215 um from the line's whole left edge, which is wide over wide_length only
    report = run(write_stub_case(tmp_path / "case.gds", "Metal1", wide=310, wide_length=wide_length, narrow=200,
                                 narrow_length=5000, space=215))
    found = least(report, "M1.e", "Metal1")
    if passed:
        assert found is None
    else:
        assert (found.space, found.run) == (215, wide_length)
    assert report.passed is passed


def test_neighbour_off_a_corner_does_not_face(tmp_path):
    # Only corners and perpendicular edges are near: no overlap in projection
    report = run(write_metal_case(tmp_path / "case.gds", "Metal1", [(0, 0, 310, 3000), (400, 3100, 600, 5000)]))
    assert report.wide["M1.e", "Metal1"]
    assert least(report, "M1.e", "Metal1") is None
    assert report.passed


# Inputs that can't be judged

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "missing.gds"
    with pytest.raises(RuleError, match="no GDS") as error:
        check(path)
    print(f"rules test: {error.value}")
    assert rules.main([str(path)]) == 1


@pytest.mark.parametrize("data, message", [(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 4, "can't be read"),
                                           (b"garbled bytes, not a stream file", "no GDS header"),
                                           (b"", "no GDS header")],
                         ids=["header then garbage", "garbage", "empty"])
def test_garbled_gds_fails(tmp_path, data, message):
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    with pytest.raises(RuleError, match=message) as error:
        check(path)
    print(f"rules test: {error.value}")
    assert rules.main([str(path)]) == 1


def test_two_top_cells_fail(tmp_path):
    path = write_two_tops(tmp_path / "two.gds")
    with pytest.raises(RuleError, match="2 top cells") as error:
        check(path)
    print(f"rules test: {error.value}")
    assert rules.main([str(path)]) == 1


def test_command_exit_status(tmp_path, capsys):
    good = write_space_case(tmp_path / "good.gds", "Metal1", 310, 220, 1010, name="good")
    bad = write_space_case(tmp_path / "bad.gds", "Metal1", 310, 215, 1010, name="bad")
    assert rules.main([str(good)]) == 0
    assert rules.main([str(good), str(bad)]) == 1
    assert rules.main([str(tmp_path / "missing.gds")]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "rules: FAIL bad: M1.e: Metal1 space 0.215 um at" in output
    assert "rules: FAIL missing: no GDS" in output
    assert "rules: 1 passed, 1 failed" in output

"""Guard ring cells"""

import klayout.db as kdb
import pytest

from cases.geometry_cases import SIDES
from grismo.cells import catalogue
from grismo.check.geometry import RING_CONTACT_GAP_LIMIT_NM, check, innermost, loops
from grismo.layout import rules
from grismo.layout.ring import ring_cell
from grismo.params import GuardRing
from nets import device_lines

CELLS = [name for name in catalogue() if name.startswith("ring")]


def beside(centre, hole, side):
    """Tell whether a point lies in a ring side beside the hole, outside the corners."""
    within_x = hole.left < centre.x < hole.right
    within_y = hole.bottom < centre.y < hole.top
    return {"bottom": centre.y < hole.bottom and within_x, "top": centre.y > hole.top and within_x,
            "left": centre.x < hole.left and within_y, "right": centre.x > hole.right and within_y}[side]


def edited_ring(path, copy, pick, move=None):
    """Copy a built ring without the contacts that pick(contacts, hole) returns, and return the copy's path.

    contacts are the boxes of the ring's Cont shapes, and hole is the box inside its Activ. move: (dx, dy)
    in nm by which the picked contacts are moved instead.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    hole = innermost(loops(kdb.Region(top.begin_shapes_rec(layout.layer(*rules.ACTIV)))))[1].bbox()
    shapes = top.shapes(layout.layer(*rules.CONT))
    contacts = list(shapes.each())
    removed = pick([shape.bbox() for shape in contacts], hole)

    # Erase or move the picked contacts
    for shape in contacts:
        if shape.bbox() in removed and move:
            shapes.transform(shape, kdb.Trans(*move))
        elif shape.bbox() in removed:
            shapes.erase(shape)
    print(f"ring: {top.name} copied with {len(removed)} of {len(contacts)} contacts {'moved' if move else 'removed'}")
    layout.write(str(copy))
    return copy


@pytest.mark.parametrize("name", CELLS)
def test_ring_has_no_device(built, name):
    cell, _, ports, _ = built[name]
    assert device_lines(cell, ports) == []


@pytest.mark.parametrize("name", CELLS)
def test_ring_size(built, name):
    cell, params, _, _ = built[name]
    width = rules.RING_WIDTH if params.kind == "p" else rules.NTAP_WIDTH
    grow = rules.PSD_OVER_ACTIV if params.kind == "p" else rules.NWELL_OVER_TIE
    x0, y0, x1, y1 = cell.bbox()
    expected = round(params.width * 1000) + 2 * (width + grow)
    print(f"ring: {name} is {x1 - x0} x {y1 - y0} nm, {expected} expected")
    assert (x1 - x0, y1 - y0) == (expected, expected)


@pytest.mark.parametrize("name", CELLS)
def test_ring_kind(built, name):
    _, params, _, path = built[name]
    report = check(path)
    assert report.ring == {"p": "p+", "n": "n-well"}[params.kind]


@pytest.mark.parametrize("name", CELLS)
def test_ring_contacts_join_activ_and_metal1(built, name):
    _, _, _, path = built[name]
    report = check(path)
    print(f"ring: {name} has at most {report.nm(report.contact_gap):.0f} nm of a side without a contact,"
          f" limit {RING_CONTACT_GAP_LIMIT_NM} nm")
    assert report.passed, report.faults
    assert report.nm(report.contact_gap) <= RING_CONTACT_GAP_LIMIT_NM


@pytest.mark.parametrize("side", SIDES)
def test_built_ring_side_without_contacts_fails(built, tmp_path, side):
    path = edited_ring(built["ring_p_s"][3], tmp_path / "ring.gds",
                       lambda contacts, hole: [box for box in contacts if beside(box.center(), hole, side)])
    report = check(path)
    print(f"ring: ring_p_s without its {side} contacts: {report.faults}")
    assert len(report.faults) == 1
    assert report.faults[0].startswith(f"guard ring: the {side} side has ")
    assert report.faults[0].endswith(f"limit {RING_CONTACT_GAP_LIMIT_NM / 1000:.3f} um")


def test_built_ring_contacts_off_the_ring_fail(built, tmp_path):
    # Move the left side's contacts out by half the ring width, so that each sticks out of Activ and Metal1
    path = edited_ring(built["ring_p_s"][3], tmp_path / "ring.gds",
                       lambda contacts, hole: [box for box in contacts if beside(box.center(), hole, "left")],
                       move=(-rules.RING_WIDTH // 2, 0))
    report = check(path)
    print(f"ring: ring_p_s with its left contacts off the ring: {report.faults}")
    assert len(report.faults) == 1
    assert report.faults[0].startswith("guard ring: the left side has ")


@pytest.mark.parametrize("count, stretch", [(1, 640), (2, 1040)])
def test_built_ring_with_neighbouring_contacts_removed(built, tmp_path, count, stretch):
    # Remove the contacts nearest the middle of the left side, which are neighbours in its run
    def middle(contacts, hole):
        left = [box for box in contacts if beside(box.center(), hole, "left")]
        return sorted(left, key=lambda box: (abs(box.center().y - hole.center().y), box.bottom))[:count]

    report = check(edited_ring(built["ring_p_s"][3], tmp_path / "ring.gds", middle))
    print(f"ring: ring_p_s without {count} left contacts: {report.nm(report.contact_gap):.0f} nm, {report.faults}")
    assert report.nm(report.contact_gap) == pytest.approx(stretch)
    assert report.passed == (stretch <= RING_CONTACT_GAP_LIMIT_NM)
    if not report.passed:
        assert report.faults[0].startswith(f"guard ring: the left side has {stretch / 1000:.3f} um without")


@pytest.mark.parametrize("kwargs, parameter", [
    ({"kind": "x"}, "kind"),
    ({"width": 0.0}, "width"),
    ({"height": -1.0}, "height"),
    ({"width": 10.002}, "width"),
    ({"height": "ten"}, "height"),
    ({"name": "ring 1"}, "name"),
])
def test_bad_ring_names_parameter(kwargs, parameter):
    values = {"name": "ring_test", "kind": "p", "width": 10.0, "height": 10.0}
    values.update(kwargs)
    with pytest.raises(ValueError, match=rf"^{parameter}: "):
        GuardRing(**values)


@pytest.mark.parametrize("kind, width, height", [("n", 0.22, 0.685), ("n", 0.685, 0.22), ("n", 0.39, 0.39),
                                                 ("p", 0.37, 0.87), ("p", 0.87, 0.37), ("p", 0.56, 0.56)])
def test_ring_at_the_least_inside_passes_the_check(tmp_path, kind, width, height):
    path = tmp_path / "ring.gds"
    ring_cell(GuardRing("ring_least", kind, width, height)).write_gds(path)
    report = check(path)
    print(f"ring: {kind} ring of {width} x {height} um inside: contact gap {report.nm(report.contact_gap):.0f} nm,"
          f" faults {report.faults}")
    assert report.passed, report.faults

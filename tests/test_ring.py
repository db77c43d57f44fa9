"""Guard ring cells"""

import pytest

from grismo.cells import catalogue
from grismo.check.geometry import check
from grismo.layout import rules
from grismo.params import GuardRing
from nets import device_lines

CELLS = [name for name in catalogue() if name.startswith("ring")]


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

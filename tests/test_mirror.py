"""Current mirror"""

import pytest

from grismo.cells import catalogue
from grismo.params import centroid
from nets import device_lines

CELLS = [name for name in catalogue() if name.startswith("mirror")]


# Schematic

@pytest.mark.parametrize("name", CELLS)
def test_device_count(built, name):
    cell, params, ports, _ = built[name]
    lines = device_lines(cell, ports)
    expected = params.reference_units + params.output_units + 2 * params.dummies
    print(f"mirror: {name} has {len(lines)} devices, {expected} expected")
    assert len(lines) == expected


@pytest.mark.parametrize("name", CELLS)
def test_units_of_each_group(built, name):
    cell, params, ports, _ = built[name]
    lines = device_lines(cell, ports)
    assert lines.count(("in", "in", "s", "b")) == params.reference_units
    assert lines.count(("out", "in", "s", "b")) == params.output_units
    assert lines.count(("b", "b", "b", "b")) == 2 * params.dummies


@pytest.mark.parametrize("name", CELLS)
def test_devices_follow_the_row(built, name):
    cell, params, _, _ = built[name]
    letters = "".join(device.name[1] if device.name.startswith("M") else "." for device in cell.devices)
    ends = "." * params.dummies
    assert letters == ends + params.row + ends


@pytest.mark.parametrize("name", CELLS)
def test_groups_share_a_centroid(built, name):
    _, params, _, _ = built[name]
    print(f"mirror: {name} row {params.row}")
    assert centroid((params.row,), "R") == centroid((params.row,), "O")

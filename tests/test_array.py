"""MOS array"""

import itertools

import pytest

from grismo.cells import catalogue
from grismo.layout.array import drain_name
from grismo.params import centroid
from nets import device_lines, differences, measure_nets, measure_tracks, renamed

CELLS = [name for name in catalogue() if name.startswith("mosarray")]


# Schematic

@pytest.mark.parametrize("name", CELLS)
def test_device_count(built, name):
    cell, params, ports, _ = built[name]
    lines = device_lines(cell, ports)
    expected = (params.rows + 2) * (params.columns + 2)
    print(f"array: {name} has {len(lines)} devices, {expected} expected")
    assert len(lines) == expected


@pytest.mark.parametrize("name", CELLS)
def test_units_of_each_group(built, name):
    cell, params, ports, _ = built[name]
    lines = device_lines(cell, ports)
    share = params.rows * params.columns // params.groups
    for letter in params.letters:
        assert lines.count((drain_name(letter), "g", "s", "b")) == share
    dummies = (params.rows + 2) * (params.columns + 2) - params.rows * params.columns
    assert lines.count(("b", "b", "b", "b")) == dummies


@pytest.mark.parametrize("name", CELLS)
def test_groups_share_a_centroid(built, name):
    _, params, _, _ = built[name]
    centres = {letter: centroid(params.pattern, letter) for letter in params.letters}
    print(f"array: {name} centroids {centres}")
    assert len(set(centres.values())) == 1


# Wiring symmetry

@pytest.mark.parametrize("name", CELLS)
def test_drain_wiring_symmetry(built, name):
    _, params, _, path = built[name]
    drains = [drain_name(letter) for letter in params.letters]
    wiring = measure_nets(path, drains)
    for net in drains:
        print(f"array: {name} {net}: {wiring[net]}")
    for first, second in itertools.combinations(drains, 2):
        assert differences(wiring, first, second) == []


# Mirrored tracks and joins

@pytest.mark.parametrize("name", CELLS)
def test_drain_tracks_and_joins_match(built, name):
    _, params, _, path = built[name]
    drains = [drain_name(letter) for letter in params.letters]
    tracks = measure_tracks(path)
    to_d = {net: "d" for net in drains}
    for net in drains:
        print(f"array: {name} {net}: {tracks[net]}, joins summed {sum(tracks[net].joins):.3f} um")
    first = tracks[drains[0]]
    for net in drains[1:]:
        assert tracks[net].distances == first.distances
        assert renamed(tracks[net], to_d).neighbours == renamed(first, to_d).neighbours
        assert len(tracks[net].joins) == len(first.joins) == 2
        assert sum(tracks[net].joins) == pytest.approx(sum(first.joins), abs=1e-6)

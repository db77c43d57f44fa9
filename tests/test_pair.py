"""Differential pair"""

from dataclasses import dataclass

import gdstk
import klayout.db as kdb
import pytest

from grismo import netlist
from grismo.cells import catalogue
from grismo.layout.pair import PORTS

CELLS = list(catalogue())
TEXT_LAYERS = ((8, 25), (10, 25))
AREA_TOLERANCE = 1e-6          # um^2
PAIRS = (("da", "db"), ("ga", "gb"))


@dataclass(frozen=True)
class Wiring:
    """Via1 count and Metal1 and Metal2 area (um^2) of one net."""

    vias: int
    metal1: float
    metal2: float


def measure_nets(path, names):
    """Return the Wiring of each labelled net of a GDS, from Metal1, Via1 and Metal2 only."""
    if not path.is_file():
        raise FileNotFoundError(f"measure: no GDS at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)

    # Connectivity of the two metals
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    metal1 = extractor.make_layer(layout.layer(8, 0), "metal1")
    via1 = extractor.make_layer(layout.layer(19, 0), "via1")
    metal2 = extractor.make_layer(layout.layer(10, 0), "metal2")
    metal1_text = extractor.make_text_layer(layout.layer(8, 25), "metal1_text")
    metal2_text = extractor.make_text_layer(layout.layer(10, 25), "metal2_text")
    for layer in (metal1, via1, metal2):
        extractor.connect(layer)
    extractor.connect(metal1, via1)
    extractor.connect(via1, metal2)
    extractor.connect(metal1, metal1_text)
    extractor.connect(metal2, metal2_text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)

    # Shapes of each named net
    scale = layout.dbu ** 2
    wiring = {}
    for name in names:
        nets = [net for net in circuit.each_net() if net.name == name]
        if len(nets) != 1:
            found = sorted(net.name for net in circuit.each_net() if net.name)
            raise LookupError(f"measure: {len(nets)} nets named {name} in {path.name} (named nets {found})")
        net = nets[0]
        wiring[name] = Wiring(vias=extractor.shapes_of_net(net, via1).count(),
                              metal1=extractor.shapes_of_net(net, metal1).area() * scale,
                              metal2=extractor.shapes_of_net(net, metal2).area() * scale)
    return wiring


def differences(wiring, first, second):
    """Return the quantities in which two nets differ, as text."""
    a, b = wiring[first], wiring[second]
    found = []
    if a.vias != b.vias:
        found.append(f"Via1 count {first} {a.vias}, {second} {b.vias}")
    for layer in ("metal1", "metal2"):
        area_a, area_b = getattr(a, layer), getattr(b, layer)
        if abs(area_a - area_b) > AREA_TOLERANCE:
            found.append(f"{layer} area {first} {area_a:.6f}, {second} {area_b:.6f} um^2")
    return found


def gds_labels(path):
    """Return the text of every label on the metal text layers of a GDS."""
    library = gdstk.read_gds(str(path))
    return [label.text for cell in library.top_level() for label in cell.get_labels()
            if (label.layer, label.texttype) in TEXT_LAYERS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Generate each catalogue cell once, with its GDS in a temporary folder."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name, (generator, params, ports, _) in catalogue().items():
        print(f"pair: generating {name}")
        cell = generator(params)
        path = folder / f"{name}.gds"
        cell.write_gds(path)
        cells[name] = (cell, params, ports, path)
    return cells


def device_lines(cell, ports):
    """Return the terminals (d, g, s, b) of each device line of the cell's netlist."""
    text = netlist.subcircuit(cell, ports)
    return [tuple(line.split()[1:5]) for line in text.splitlines() if line.startswith("X")]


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


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled(built, name):
    cell, _, _, path = built[name]
    labels = gds_labels(path)
    for port in PORTS:
        assert port in {entry.name for entry in cell.ports}, f"{name}: no port {port}"
        assert labels.count(port) >= 1, f"{name}: no label {port} in the GDS"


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

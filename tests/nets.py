"""Net measurements for the tests"""

from dataclasses import dataclass

import gdstk
import klayout.db as kdb

from grismo import netlist

TEXT_LAYERS = ((8, 25), (10, 25), (67, 25), (126, 25), (134, 25))
AREA_TOLERANCE = 1e-6          # um^2


def gds_labels(path):
    """Return the text of every label on the metal text layers of a GDS."""
    library = gdstk.read_gds(str(path))
    return [label.text for cell in library.top_level() for label in cell.get_labels()
            if (label.layer, label.texttype) in TEXT_LAYERS]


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


def device_lines(cell, ports):
    """Return the terminals (d, g, s, b) of each device line of the cell's netlist."""
    text = netlist.subcircuit(cell, ports)
    return [tuple(line.split()[1:5]) for line in text.splitlines() if line.startswith("X")]

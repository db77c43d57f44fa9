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
    layout, _, extractor, circuit, layers = labelled_nets(path)
    metal1, via1, metal2 = layers["metal1"], layers["via1"], layers["metal2"]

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


@dataclass(frozen=True)
class Tracks:
    """Where one net's Metal2 tracks and Metal1 side joins lie in a cell of rows.

    distances: each track's distance (um) from the nearest Activ edge of a row of fingers.
    neighbours: for each track, the nets of the tracks on either side of it ("edge" where none), as a
    sorted pair, so that a track above a row and its mirror image below it compare equal.
    joins: each side join's distance (um) from the fingers' Activ, left and right alike.
    """

    distances: tuple
    neighbours: tuple
    joins: tuple


def labelled_nets(path):
    """Return the layout, its flattened top cell, the extractor, the circuit and the layer regions."""
    if not path.is_file():
        raise FileNotFoundError(f"measure: no GDS at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name)
              for name, spec in (("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)))}
    texts = {name: extractor.make_text_layer(layout.layer(*spec), name + "_text")
             for name, spec in (("metal1", (8, 25)), ("metal2", (10, 25)))}
    for layer in layers.values():
        extractor.connect(layer)
    extractor.connect(layers["metal1"], layers["via1"])
    extractor.connect(layers["via1"], layers["metal2"])
    for name, text in texts.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    return layout, top, extractor, circuit, layers


def measure_tracks(path):
    """Return the Tracks of every labelled net of a GDS of device rows.

    A track is a Metal2 box at least four times as wide as it is high. The rows are the y ranges of
    the gates, where GatPoly crosses Activ.
    """
    layout, top, extractor, circuit, layers = labelled_nets(path)
    dbu = layout.dbu
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    gates = activ & poly
    if gates.is_empty():
        raise LookupError(f"measure: {path.name} has no gate")
    fingers = activ.interacting(gates).bbox()

    # Rows of gates by their y ranges
    rows = []
    for low, high in sorted((box.bottom, box.top) for box in (polygon.bbox() for polygon in gates.each())):
        if rows and low <= rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], high)
        else:
            rows.append([low, high])
    edges = [edge for row in rows for edge in row]

    # Tracks and joins of every named net
    tracks = []
    joins = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        for polygon in extractor.shapes_of_net(net, layers["metal2"]).merged().each():
            box = polygon.bbox()
            if box.width() >= 4 * box.height():
                tracks.append((box.center().y, net.name))
        for polygon in extractor.shapes_of_net(net, layers["metal1"]).merged().each():
            box = polygon.bbox()
            if box.right < fingers.left:
                joins.setdefault(net.name, []).append(round((fingers.left - box.right) * dbu, 3))
            elif box.left > fingers.right:
                joins.setdefault(net.name, []).append(round((box.left - fingers.right) * dbu, 3))
    tracks.sort()

    # Distances and neighbours of each track
    found = {}
    for index, (y, name) in enumerate(tracks):
        below = tracks[index - 1][1] if index > 0 else "edge"
        above = tracks[index + 1][1] if index + 1 < len(tracks) else "edge"
        distance = round(min(abs(y - edge) for edge in edges) * dbu, 3)
        entry = found.setdefault(name, ([], []))
        entry[0].append(distance)
        entry[1].append(tuple(sorted((above, below))))
    return {name: Tracks(tuple(sorted(distances)), tuple(sorted(neighbours)), tuple(sorted(joins.get(name, ()))))
            for name, (distances, neighbours) in found.items()}


def renamed(tracks, names):
    """Return Tracks with its neighbours' net names replaced through the map names."""
    neighbours = tuple(sorted(tuple(sorted(names.get(net, net) for net in pair)) for pair in tracks.neighbours))
    return Tracks(tracks.distances, neighbours, tracks.joins)

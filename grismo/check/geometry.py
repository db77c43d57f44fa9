"""Centroid, dummy and guard ring check"""

import sys
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations

import klayout.db as kdb

from grismo.check import read_gds, run_checks
from grismo.layout.rules import (ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL5,
                                 METAL5_TEXT, MIM, NWELL, PSD, RING_CONT_PITCH, TOPMETAL1, TOPMETAL1_TEXT, TOPMETAL2,
                                 TOPMETAL2_TEXT, TOPVIA1, TOPVIA2, VIA1, VMIM)

# Label layers that name nets
TEXT_LAYERS = (METAL1_TEXT, METAL2_TEXT, METAL5_TEXT, TOPMETAL1_TEXT, TOPMETAL2_TEXT)


# Largest distance between the gate centroids of two groups that must coincide: one grid step
CENTROID_LIMIT_NM = 5

# Longest stretch of a ring side without a contact joining its Activ and Metal1: two contact pitches.
# A regular run leaves 240 nm between contacts and the corners of the built rings up to 580 nm,
# while two missing neighbouring contacts leave 1040 nm.
RING_CONTACT_GAP_LIMIT_NM = 2 * RING_CONT_PITCH


class GeometryError(Exception):
    """A GDS that the check cannot read or judge."""


@dataclass
class Finger:
    """One extracted MOS finger or MIM unit: its nets, area (dbu^2) and centroid (dbu, exact).

    A MIM unit's top plate stands in the gate's place and its bottom plate in the diffusions'.
    """

    gate: str
    diffusions: tuple
    area: Fraction
    x: Fraction
    y: Fraction
    bottom: int
    top: int
    dummy: bool = False
    left: int = 0
    right: int = 0

    @property
    def group(self):
        return f"{self.gate}:{','.join(self.diffusions)}"


@dataclass
class Report:
    """What the check found in one cell.

    contact_gap is the longest stretch of a guard ring side without a contact (dbu), None without a ring.
    """

    cell: str
    dbu: float
    kind: str = "mos"
    ring: str = ""
    bulk: str = ""
    fingers: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    worst: tuple = ()
    rows: int = 0
    contact_gap: int = None
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def nm(self, value):
        return float(value) * self.dbu * 1000


def polygon_centroid(polygon):
    """Return (area, x, y) of a polygon without holes, exactly, in dbu."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    twice_area = 0
    x_sum = 0
    y_sum = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        twice_area += cross
        x_sum += (x0 + x1) * cross
        y_sum += (y0 + y1) * cross
    if twice_area == 0:
        raise GeometryError("a gate polygon has no area")
    return Fraction(abs(twice_area), 2), Fraction(x_sum, 3 * twice_area), Fraction(y_sum, 3 * twice_area)


def region_centroid(region):
    """Return (area, x, y) of a region of polygons without holes, weighted by area."""
    area = 0
    x = Fraction(0)
    y = Fraction(0)
    for polygon in region.each():
        if polygon.holes():
            raise GeometryError("a gate polygon has a hole")
        part, px, py = polygon_centroid(polygon)
        area += part
        x += part * px
        y += part * py
    if area == 0:
        raise GeometryError("a gate has no area")
    return area, x / area, y / area


def worst_pair(centroids):
    """Return (distance squared, first, second) of the two centroids farthest apart, or () for fewer than two.

    centroids: {name: (x, y)}. Ties go to the pair that sorts first by name, whatever the order given.
    """
    worst = ()
    for first, second in combinations(sorted(centroids), 2):
        (x0, y0), (x1, y1) = centroids[first], centroids[second]
        squared = (x1 - x0) ** 2 + (y1 - y0) ** 2
        if not worst or squared > worst[0]:
            worst = (squared, first, second)
    return worst


def loops(region):
    """Return (outer polygon, hole polygon) for every hole of every merged polygon of a region."""
    found = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            found.append((polygon, kdb.Polygon(list(polygon.each_point_hole(index)))))
    return found


def innermost(found):
    """Return the loop with the smallest hole from a list of (outer polygon, hole polygon)."""
    return min(found, key=lambda loop: (loop[1].area(), str(loop[1])))


def read_layout(path):
    """Read a GDS and return its layout and flattened single top cell."""
    layout, top = read_gds(path, GeometryError)
    top.flatten(True)
    return layout, top


def extract(layout, top):
    """Extract the MOS fingers and the labelled nets; return (extractor, circuit, layer regions)."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, spec in (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT), ("metal1", METAL1),
                       ("via1", VIA1), ("metal2", METAL2), ("mim", MIM), ("vmim", VMIM), ("metal5", METAL5),
                       ("topvia1", TOPVIA1), ("topmetal1", TOPMETAL1), ("topvia2", TOPVIA2),
                       ("topmetal2", TOPMETAL2)):
        layers[name] = extractor.make_layer(layout.layer(*spec), name)
    texts = {name: extractor.make_text_layer(layout.layer(*spec), name + "_text")
             for name, spec in (("metal1", METAL1_TEXT), ("metal2", METAL2_TEXT), ("metal5", METAL5_TEXT),
                                ("topmetal1", TOPMETAL1_TEXT), ("topmetal2", TOPMETAL2_TEXT))}

    # Fingers: gate where poly crosses Activ, diffusion beside it
    gate = layers["activ"] & layers["poly"]
    diffusion = layers["activ"] - layers["poly"]
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")
    extractor.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                              {"SD": diffusion, "G": gate, "P": layers["poly"]})

    # Connectivity from the gate poly and the diffusion up to Metal2 and its labels
    for name in ("poly", "cont", "metal1", "via1", "metal2"):
        extractor.connect(layers[name])
    extractor.connect(diffusion)
    for lower, upper in (("poly", "cont"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2")):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(diffusion, layers["cont"])

    # MIM top plates through Vmim up to TopMetal2, and TopVia1 down to the Metal5 bottom plates
    for name in ("mim", "vmim", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"):
        extractor.connect(layers[name])
    for lower, upper in (("mim", "vmim"), ("vmim", "topmetal1"), ("metal5", "topvia1"), ("topvia1", "topmetal1"),
                         ("topmetal1", "topvia2"), ("topvia2", "topmetal2")):
        extractor.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise GeometryError(f"cell {top.name} gave no circuit")
    return extractor, circuit, layers


def gate_region(extractor, device):
    """Return the gate shapes of one extracted device."""
    gate_id = device.device_class().terminal_id("G")
    net = device.net_for_terminal(gate_id)
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == gate_id:
            region = kdb.Region()
            for shapes in extractor.shapes_of_terminal(reference).values():
                region += shapes
            return region
    raise GeometryError(f"device {device.id()} has no gate shapes")


def check_ring(report, layout, top, extractor, layers, gates):
    """Find the guard ring: one closed loop in Activ and in Metal1 whose inside holds every gate.

    Where both loops are found, the contacts that join them are measured along each side.
    """
    every_gate = kdb.Region()
    for region in gates:
        every_gate += region
    psd = kdb.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    nwell = kdb.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    metal1 = kdb.Region(top.begin_shapes_rec(layout.layer(*METAL1)))

    found = {}
    for name, region in (("Activ", activ), ("Metal1", metal1)):
        around = [(outer, hole) for outer, hole in loops(region)
                  if (every_gate - kdb.Region(hole)).is_empty()]
        if not around:
            report.faults.append(f"guard ring: {name} is not one closed loop round every device")
            continue
        found[name] = innermost(around)
    if "Activ" in found:
        outer = kdb.Region(found["Activ"][0])
        if (outer - psd).is_empty():
            report.ring = "p+"
        elif (outer & psd).is_empty() and (outer - nwell).is_empty():
            report.ring = "n-well"
        else:
            report.faults.append("guard ring: the Activ loop is neither p+ nor an n-well tie")
    if "Metal1" in found:
        outer, _ = found["Metal1"]
        piece = outer.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)[0]
        net = extractor.probe_net(layers["metal1"], piece.bbox().center())
        report.bulk = net.name if net is not None and net.name else ""
        if not report.bulk:
            report.faults.append("guard ring: the Metal1 loop carries no label")
        elif "," in report.bulk:
            report.faults.append(f"guard ring: the Metal1 loop carries the labels {report.bulk}")

    # Contacts between the two loops
    if len(found) == 2:
        contact = kdb.Region(top.begin_shapes_rec(layout.layer(*CONT)))
        check_ring_contacts(report, found, contact)


def rectangle(report, name, loop):
    """Return (outer box, hole box) of a loop, or None with a fault where its outline or its hole is not a box."""
    outer, hole = loop
    for part, polygon in (("outline", kdb.Polygon(list(outer.each_point_hull()))), ("hole", hole)):
        if not polygon.is_box():
            report.faults.append(f"guard ring: the {part} of the {name} loop is not a rectangle, and the contact"
                                 " check reads rectangular rings only")
            return None
    return outer.bbox(), hole.bbox()


def side_strips(outer, hole):
    """Return {side: (strip box, along)} of a rectangular ring; along is "x" or "y".

    Each strip runs the whole length of its side, corners included.
    """
    return {"bottom": (kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
            "top": (kdb.Box(outer.left, hole.top, outer.right, outer.top), "x"),
            "left": (kdb.Box(outer.left, outer.bottom, hole.left, outer.top), "y"),
            "right": (kdb.Box(hole.right, outer.bottom, outer.right, outer.top), "y")}


def longest_stretch(start, stop, covered):
    """Return (length, low, high) of the longest stretch from start to stop that no interval covers.

    covered: (low, high) intervals. Both ends count, and ties go to the stretch nearest start.
    """
    best = (0, start, start)
    reached = start

    # Walk the intervals from start, with the far end as the last one
    for low, high in sorted(covered) + [(stop, stop)]:
        if low - reached > best[0]:
            best = (low - reached, reached, low)
        reached = max(reached, high)
    return best


def check_ring_contacts(report, found, contact):
    """Measure the longest stretch of each ring side without a contact that joins the Activ and Metal1 loops.

    The sides are read on the ring that both loops cover, the inner of their outlines and the outer of
    their holes.
    """
    boxes = [rectangle(report, name, found[name]) for name in ("Activ", "Metal1")]
    if None in boxes:
        return

    # Common ring of both loops
    (activ_outer, activ_hole), (metal1_outer, metal1_hole) = boxes
    outer = activ_outer & metal1_outer
    hole = activ_hole + metal1_hole
    if outer.empty() or not hole.inside(outer):
        report.faults.append("guard ring: the Activ and Metal1 loops do not overlap all round")
        return

    # Contacts wholly inside both loops
    joining = contact.inside(kdb.Region(found["Activ"][0])).inside(kdb.Region(found["Metal1"][0]))

    # Longest stretch of each side
    limit = Fraction(RING_CONTACT_GAP_LIMIT_NM) / Fraction(report.dbu * 1000).limit_denominator(1000)
    report.contact_gap = 0
    for side, (strip, along) in side_strips(outer, hole).items():
        pieces = (joining & kdb.Region(strip)).each()
        if along == "x":
            start, stop = strip.left, strip.right
            covered = [(piece.bbox().left, piece.bbox().right) for piece in pieces]
        else:
            start, stop = strip.bottom, strip.top
            covered = [(piece.bbox().bottom, piece.bbox().top) for piece in pieces]
        length, low, high = longest_stretch(start, stop, covered)
        report.contact_gap = max(report.contact_gap, length)
        if length > limit:
            report.faults.append(f"guard ring: the {side} side has {report.nm(length) / 1000:.3f} um without a"
                                 f" contact joining Activ and Metal1, at {along} = {report.nm(low) / 1000:.3f} to"
                                 f" {report.nm(high) / 1000:.3f} um, limit {RING_CONTACT_GAP_LIMIT_NM / 1000:.3f} um")


def check_ends(report, across):
    """Sort the devices into lines and ask for a dummy at each end of every line.

    Rows (across = "y") are found by the devices' vertical extent, counted from the bottom, and columns
    (across = "x") by their horizontal extent, counted from the left.
    """
    if across == "y":
        low, high, along, kind, sides = "bottom", "top", "x", "row", ("left", "right")
    else:
        low, high, along, kind, sides = "left", "right", "y", "column", ("lower", "upper")
    lines = []
    for device in sorted(report.fingers, key=lambda item: (getattr(item, low), getattr(item, along))):
        if lines and getattr(device, low) < getattr(lines[-1][0], high):
            lines[-1].append(device)
        else:
            lines.append([device])
    for number, line in enumerate(lines, 1):
        line.sort(key=lambda item: getattr(item, along))
        for side, device in zip(sides, (line[0], line[-1])):
            if not device.dummy:
                what = "finger" if report.kind == "mos" else "unit"
                report.faults.append(f"{kind} {number} at {across} = {report.nm(getattr(device, across)) / 1000:.3f}"
                                     f" um: the {side} end {what} is group {device.group}, not a dummy")
    return len(lines)


def check_centroids(report):
    """Compare the gate centroids of every two active groups."""
    groups = {}
    for finger in report.fingers:
        if finger.dummy:
            continue
        area, x, y, count = groups.get(finger.group, (0, Fraction(0), Fraction(0), 0))
        groups[finger.group] = (area + finger.area, x + finger.area * finger.x, y + finger.area * finger.y,
                                count + 1)
    report.groups = {name: (area, x / area, y / area, count) for name, (area, x, y, count) in groups.items()}
    report.worst = worst_pair({name: (x, y) for name, (_, x, y, _) in report.groups.items()})
    if report.worst:
        squared, first, second = report.worst
        limit = Fraction(CENTROID_LIMIT_NM) / Fraction(report.dbu * 1000).limit_denominator(1000)
        if squared > limit ** 2:
            report.faults.append(f"groups {first} and {second}: centroids {distance_nm(report):.1f} nm apart,"
                                 f" limit {CENTROID_LIMIT_NM} nm")


def distance_nm(report):
    """Return the worst centroid distance of a report in nm, or 0 with fewer than two groups."""
    return report.nm(float(report.worst[0]) ** 0.5) if report.worst else 0.0


def unlabelled(nets, sides):
    """Return the sides whose net reaches no label."""
    return [side for side, net in zip(sides, nets) if net is None or not net.name]


def joined(nets):
    """Return the names of the nets that carry several labels.

    KLayout names such a net by all of its labels, joined with commas.
    """
    return sorted({net.name for net in nets if "," in net.name})


def check(path):
    """Check one built GDS and return its Report; raise GeometryError where it can't be judged."""
    layout, top = read_layout(path)
    report = Report(cell=top.name, dbu=layout.dbu)
    labels = [shape for spec in TEXT_LAYERS for shape in top.shapes(layout.layer(*spec)).each() if shape.is_text()]
    if not labels:
        raise GeometryError(f"{path} has no port label on Metal1, Metal2, Metal5, TopMetal1 or TopMetal2")
    extractor, circuit, layers = extract(layout, top)
    if not any(True for _ in circuit.each_device()) and not layers["mim"].is_empty():
        return check_capacitors(report, extractor, layers)

    # Nets and gate shapes of every finger
    gates = []
    names = ("S", "G", "D")
    for device in circuit.each_device():
        ids = [device.device_class().terminal_id(name) for name in names]
        nets = [device.net_for_terminal(index) for index in ids]
        region = gate_region(extractor, device)
        gates.append(region)
        area, x, y = region_centroid(region)
        box = region.bbox()
        place = f"finger at ({float(x) * layout.dbu:.3f}, {float(y) * layout.dbu:.3f}) um"
        if unlabelled(nets, names):
            report.faults.append(f"{place}: terminal {', '.join(unlabelled(nets, names))} reaches no label")
            continue
        if joined(nets):
            report.faults.append(f"{place}: one net carries the labels {' and '.join(joined(nets))}")
            continue
        source, gate, drain = (net.name for net in nets)
        report.fingers.append(Finger(gate=gate, diffusions=tuple(sorted({source, drain})), area=area, x=x, y=y,
                                     bottom=box.bottom, top=box.top))

    check_ring(report, layout, top, extractor, layers, gates)

    # A dummy has its gate on the bulk, or on the one net of both its diffusions
    for finger in report.fingers:
        finger.dummy = finger.gate == report.bulk or finger.diffusions == (finger.gate,)
    report.rows = check_ends(report, "y")
    check_centroids(report)
    return report


def check_capacitors(report, extractor, layers):
    """Check a MIM array: each unit's top and bottom plate nets, the dummy ring and the groups' centroids.

    A unit whose top plate sits on its bottom plate's net is a dummy; the others are grouped by top plate.
    """
    report.kind = "mim"
    clusters = {}
    for polygon in layers["mim"].merged().each():
        region = kdb.Region(polygon)
        area, x, y = region_centroid(region)
        box = polygon.bbox()
        place = f"MIM unit at ({float(x) * report.dbu:.3f}, {float(y) * report.dbu:.3f}) um"
        inside = polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)[0].bbox().center()
        nets = [extractor.probe_net(layers[name], inside) for name in ("mim", "metal5")]
        if unlabelled(nets, ("top", "bottom")):
            report.faults.append(f"{place}: the {' and '.join(unlabelled(nets, ('top', 'bottom')))} plate"
                                 " reaches no label")
            continue
        if joined(nets):
            report.faults.append(f"{place}: one net carries the labels {' and '.join(joined(nets))}")
            continue
        top_plate, bottom_plate = (net.name for net in nets)
        for net in nets:
            clusters.setdefault(net.name, set()).add(net.cluster_id)
        report.fingers.append(Finger(gate=top_plate, diffusions=(bottom_plate,), area=area, x=x, y=y,
                                     bottom=box.bottom, top=box.top, left=box.left, right=box.right,
                                     dummy=top_plate == bottom_plate))
    if not report.fingers:
        report.faults.append("no MIM unit reaches a label")
        return report

    # Ask for one net a label, so that two groups can't pass as one
    for name, found in sorted(clusters.items()):
        if len(found) > 1:
            report.faults.append(f"the label {name} names {len(found)} separate nets")
    report.rows = check_ends(report, "y")
    check_ends(report, "x")
    check_centroids(report)
    return report


def table(reports):
    """Return the figures of every report as a text table."""
    lines = [f"{'cell':<16} {'ring':<7} {'bulk':<5} {'devices':>7} {'dummies':>7} {'rows':>4} {'groups':>6}"
             f" {'worst centroid distance (nm)':>28} {'contact gap (um)':>16}  result"]
    for report in reports:
        dummies = sum(1 for finger in report.fingers if finger.dummy)
        distance = f"{distance_nm(report):.3f}" if report.worst else "none"
        gap = "-" if report.contact_gap is None else f"{report.nm(report.contact_gap) / 1000:.3f}"
        result = "pass" if report.passed else "FAIL"
        lines.append(f"{report.cell:<16} {report.ring or '-':<7} {report.bulk or '-':<5} {len(report.fingers):>7}"
                     f" {dummies:>7} {report.rows:>4} {len(report.groups):>6} {distance:>28} {gap:>16}  {result}")
    return "\n".join(lines)


def describe(report):
    """Return the lines that give each group's centroid in one cell."""
    what = "fingers, gate area" if report.kind == "mos" else "units, MIM area"
    return [f"group {name}: {count} {what} {area * report.dbu ** 2:.3f} um^2, centroid"
            f" ({report.nm(x) / 1000:.4f}, {report.nm(y) / 1000:.4f}) um"
            for name, (area, x, y, count) in sorted(report.groups.items())]


def main(argv=None):
    return run_checks(argv, "geometry", "Check the centroids, dummies and guard ring of built cells", check,
                      GeometryError, describe, table)


if __name__ == "__main__":
    sys.exit(main())

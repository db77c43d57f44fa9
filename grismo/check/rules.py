"""Latch-up and wide-metal space check"""

import math
import sys
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as kdb

from grismo.check import read_gds, run_checks
from grismo.layout.rules import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL2


METAL_LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
                "TopMetal2": TOPMETAL2}

# LU.b, in nm
TIE_REACH = 20000

# The polygon that stands for a circle has all its vertices on grid points inside the circle, so it lies
# inside the circle. Its edges fall short of the circle by at most 1.2 nm at 20 um, so a verdict can be strict
# by that much. The booleans work on the 1 nm grid, so a measured distance is good to about 2 nm.
CIRCLE_SIDES = 512

# Database unit of the built files, in um, so that the check counts in nm
DBU_UM = 0.001


@dataclass(frozen=True)
class WideRule:
    """Least space beside a line wider than width over a parallel run longer than run, all in nm."""

    name: str
    width: int
    run: int
    space: int
    layers: tuple


WIDE_RULES = (
    WideRule("M1.e", 300, 1000, 220, ("Metal1",)),
    WideRule("M1.f", 10000, 10000, 600, ("Metal1",)),
    WideRule("Mn.e", 390, 1000, 240, ("Metal2", "Metal3", "Metal4", "Metal5")),
    WideRule("Mn.f", 10000, 10000, 600, ("Metal2", "Metal3", "Metal4", "Metal5")),
    WideRule("TM2.bR", 5000, 50000, 5000, ("TopMetal2",)),
)


class RuleError(Exception):
    """A GDS that the check cannot read or judge."""


@dataclass(frozen=True, order=True)
class Space:
    """One space beside a wide line: its size and parallel run, and the centre of the gap, all in nm.

    Spaces sort by size and then by place, so the least is the same whatever order the shapes were drawn in.
    """

    space: float
    x: float
    y: float
    run: float


@dataclass
class Report:
    """What the check found in one cell."""

    cell: str
    nplus: bool = False
    ties: int = 0
    distance: int = None
    far: tuple = ()
    spaces: dict = field(default_factory=dict)
    wide: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


def um(value):
    """Return a length or coordinate in nm as text in um."""
    return f"{value / 1000:.3f}"


def place(x, y):
    """Return a point in nm as text in um."""
    return f"({um(x)}, {um(y)}) um"


def read_layout(path):
    """Read a GDS with a database unit of 1 nm and return its layout and single top cell."""
    layout, top = read_gds(path, RuleError)
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise RuleError(f"{path} has a database unit of {layout.dbu} um, not {DBU_UM} um")
    return layout, top


def region(layout, top, spec):
    """Return the merged shapes of one layer below the top cell, flattened."""
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


# LU.b

def convex_hull(points):
    """Return the convex hull of integer points, counterclockwise, without points on its edges."""
    points = sorted(set(points))

    def turn(origin, first, second):
        return ((first[0] - origin[0]) * (second[1] - origin[1])
                - (first[1] - origin[1]) * (second[0] - origin[0]))

    chains = []
    for ordered in (points, points[::-1]):
        chain = []
        for point in ordered:
            while len(chain) >= 2 and turn(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        chains.append(chain[:-1])
    return chains[0] + chains[1]


@lru_cache(maxsize=None)
def circle(radius):
    """Return the convex polygon of CIRCLE_SIDES vertices, each on the grid point nearest the circle from inside.

    Vertices that rounding leaves in a dent are dropped with the hull.
    """
    points = []
    for index in range(CIRCLE_SIDES):
        angle = 2 * math.pi * index / CIRCLE_SIDES
        x, y = radius * math.cos(angle), radius * math.sin(angle)
        candidates = [(px, py) for px in (math.floor(x), math.ceil(x)) for py in (math.floor(y), math.ceil(y))
                      if px * px + py * py <= radius * radius]
        points.append(max(candidates, key=lambda point: (point[0] ** 2 + point[1] ** 2, point)))
    return kdb.Polygon([kdb.Point(x, y) for x, y in convex_hull(points)])


def grown(ties, radius):
    """Return the Minkowski sum of the ties and the circle polygon of radius nm.

    Each tie edge is swept by the polygon, and the sweeps are merged with the ties. This is the same sum, because
    the polygon holds its centre, and Region.minkowski_sum takes about a second a call on a guard ring.
    """
    polygon = circle(radius)
    result = ties.dup()
    for edge in ties.edges().each():
        result.insert(polygon.minkowski_sum([edge.p1, edge.p2], False))
    return result.merged()


def uncovered(nplus, ties, radius):
    """Return the N+ parts that the ties grown by the circle polygon of radius nm do not cover."""
    if radius == 0:
        return nplus - ties
    return nplus - grown(ties, radius)


def greatest_distance(nplus, ties):
    """Return the greatest distance in nm from any N+ point to the nearest tie, and where it is.

    The place is the centre of the last N+ part left uncovered, at the largest radius that leaves one.
    """
    # Bracket the distance. Radius 0 leaves the N+ uncovered, because no N+ lies in a tie. The diagonal of the
    # box round N+ and ties reaches every N+ point from any tie, but the polygon falls short of its circle, so
    # the upper end is tested and doubled until it covers.
    low = 0
    box = nplus.bbox() + ties.bbox()
    high = max(1, math.ceil(math.hypot(box.width(), box.height())))
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high

    # Bisect down to 1 nm
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # Take the first leftover by place
    left = sorted((polygon.bbox().center().x, polygon.bbox().center().y)
                  for polygon in uncovered(nplus, ties, low).each())
    return high, left[0]


def check_latchup(report, layout, top):
    """Measure the reach of every N+ area outside a well to the substrate ties."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    # N+ outside a well, gates included
    nplus = activ - psd - nwell

    # Contacted p+ outside a well
    ties = ((activ & psd) - nwell).merged().overlapping(cont)
    report.nplus = not nplus.is_empty()
    report.ties = ties.count()
    if not report.nplus:
        return
    if ties.is_empty():
        report.faults.append("LU.b: N+ outside a well and no substrate tie")
        return

    # Measure, then judge at the limit
    report.distance, report.far = greatest_distance(nplus, ties)
    boxes = sorted((polygon.bbox() for polygon in uncovered(nplus, ties, TIE_REACH).each()),
                   key=lambda box: (box.left, box.bottom, box.right, box.top))
    for box in boxes:
        report.faults.append(f"LU.b: N+ from {place(box.left, box.bottom)} to {place(box.right, box.top)}"
                             f" lies farther than {um(TIE_REACH)} um from every substrate tie")


# Spaces beside wide lines

def wide_part(metal, width):
    """Return the parts of a merged metal wider than width nm: shrunk by half the width and grown back."""
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def facing(near, far):
    """Return the Space between an edge of a wide part and a metal edge facing it, or None.

    Edges run with the metal on their right, so the outside of near lies to its left. The run is the overlap of
    far projected on near, and the space the least distance from near's line to far over that overlap.
    """
    length = near.length()
    ux, uy = near.dx() / length, near.dy() / length
    nx, ny = -uy, ux

    # Project far along near (s) and away from it (t)
    ends = []
    for point in (far.p1, far.p2):
        dx, dy = point.x - near.p1.x, point.y - near.p1.y
        ends.append((dx * ux + dy * uy, dx * nx + dy * ny))
    (s1, t1), (s2, t2) = sorted(ends)
    low, high = max(0.0, s1), min(length, s2)
    if high <= low:
        return None

    # Far is straight, so its least distance over the overlap is at one end of it
    at = [t1 + (t2 - t1) * (s - s1) / (s2 - s1) for s in (low, high)]
    space = min(at)
    if space <= 0:
        return None
    middle = (low + high) / 2
    return Space(space=space, x=near.p1.x + ux * middle + nx * space / 2,
                 y=near.p1.y + uy * middle + ny * space / 2, run=high - low)


def wide_spaces(metal, rule):
    """Return (wide part found, every Space of a rule beside the wide part of a merged metal, least first).

    Spaces are searched up to twice the rule's space, and a space counts when its run exceeds the rule's run.
    """
    metal = metal.merged()
    wide = wide_part(metal, rule.width)
    if wide.is_empty():
        return False, []
    boundary = wide.edges() & metal.edges()

    # Whole edges, so that the run is measured here and not taken from KLayout's projection
    pairs = metal.space_check(2 * rule.space, True, kdb.Metrics.Projection)
    found = set()
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (kdb.Edges([edge]) & boundary).each():
                # Keep the direction of the metal edge, which tells its outside
                if piece.dx() * edge.dx() + piece.dy() * edge.dy() < 0:
                    piece = piece.swapped_points()
                measured = facing(piece, other)
                if measured and measured.run > rule.run and measured.space < 2 * rule.space:
                    found.add(measured)
    return True, sorted(found)


def check_spaces(report, layout, top):
    """Find the least space beside a wide line of every metal layer under every rule."""
    for rule in WIDE_RULES:
        for layer in rule.layers:
            wide, spaces = wide_spaces(region(layout, top, METAL_LAYERS[layer]), rule)
            report.wide[rule.name, layer] = wide
            report.spaces[rule.name, layer] = spaces[0] if spaces else None
            if spaces and spaces[0].space < rule.space:
                least = spaces[0]
                report.faults.append(f"{rule.name}: {layer} space {um(least.space)} um at {place(least.x, least.y)}"
                                     f" over a run of {um(least.run)} um beside a line wider than"
                                     f" {um(rule.width)} um, limit {um(rule.space)} um")


def check(path):
    """Check one built GDS and return its Report; raise RuleError where it can't be judged."""
    layout, top = read_layout(path)
    report = Report(cell=top.name)
    check_latchup(report, layout, top)
    check_spaces(report, layout, top)
    return report


def describe(report):
    """Return the lines that say what was measured in one cell."""
    lines = []
    if not report.nplus:
        lines.append("LU.b: no N+ area outside a well, nothing to measure")
    elif report.distance is None:
        lines.append("LU.b: N+ outside a well, no substrate tie to measure from")
    else:
        lines.append(f"LU.b: greatest distance from N+ to a tie {um(report.distance)} um at"
                     f" {place(*report.far)}, {report.ties} ties, limit {um(TIE_REACH)} um")
    for rule in WIDE_RULES:
        for layer in rule.layers:
            least = report.spaces[rule.name, layer]
            if not report.wide[rule.name, layer]:
                lines.append(f"{rule.name} {layer}: no line wider than {um(rule.width)} um")
            elif least is None:
                lines.append(f"{rule.name} {layer}: no space under {um(2 * rule.space)} um over a run above"
                             f" {um(rule.run)} um beside a line wider than {um(rule.width)} um")
            else:
                lines.append(f"{rule.name} {layer}: least space {um(least.space)} um at {place(least.x, least.y)}"
                             f" over a run of {um(least.run)} um, limit {um(rule.space)} um")
    return lines


def least_space(report, rule):
    """Return the least space of a rule over its layers in one report, or None."""
    found = [report.spaces[rule.name, layer] for layer in rule.layers if report.spaces[rule.name, layer]]
    return min(found) if found else None


def table(reports):
    """Return the figures of every report as a text table."""
    names = [f"{rule.name} um" for rule in WIDE_RULES]
    lines = [f"{'cell':<16} {'LU.b um':>9} " + " ".join(f"{name:>9}" for name in names) + "  result"]
    for report in reports:
        if not report.nplus:
            reach = "-"
        elif report.distance is None:
            reach = "no tie"
        else:
            reach = um(report.distance)
        spaces = []
        for rule in WIDE_RULES:
            least = least_space(report, rule)
            spaces.append(f"{um(least.space) if least else '-':>9}")
        result = "pass" if report.passed else "FAIL"
        lines.append(f"{report.cell:<16} {reach:>9} " + " ".join(spaces) + f"  {result}")
    return "\n".join(lines)


def main(argv=None):
    return run_checks(argv, "rules", "Measure LU.b and the space beside wide metal lines of built cells", check,
                      RuleError, describe, table)


if __name__ == "__main__":
    sys.exit(main())

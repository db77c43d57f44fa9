"""Hand-made layouts for the rule check"""

import gdstk

from cases.geometry_cases import Drawing
from grismo.check.rules import METAL_LAYERS
from grismo.layout.rules import ACTIV, CONT, NWELL, PSD, PSD_OVER_ACTIV

# Tie drawing, in nm
CONT_HALF = 80
TIE = (-2000, 0, 0, 2000)

# Wide line drawing, in nm
NEIGHBOUR_WIDTH = 200
OVERHANG = 2000


def draw_p_plus(drawing, box, contact=True):
    """Draw a p+ area: Activ with pSD over it and, when asked, one contact at its centre."""
    x0, y0, x1, y1 = box
    drawing.rect(ACTIV, x0, y0, x1, y1)
    grow = PSD_OVER_ACTIV
    drawing.rect(PSD, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if contact:
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        drawing.rect(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def write_latchup_case(path, nplus, ties=(TIE,), bare=(), wells=(), name="latchup"):
    """Write N+ areas, contacted ties, uncontacted p+ areas and n-wells, each a list of boxes in nm.

    The shapes are drawn in the order given.
    """
    drawing = Drawing(name)
    for box in nplus:
        drawing.rect(ACTIV, *box)
    for box in ties:
        draw_p_plus(drawing, box)
    for box in bare:
        draw_p_plus(drawing, box, contact=False)
    for box in wells:
        drawing.rect(NWELL, *box)
    return drawing.write(path)


def write_ring_case(path, inner, width, nplus, name="ring"):
    """Write a contacted p+ ring of width nm whose inside runs from (0, 0) to (inner, inner) nm, and N+ boxes."""
    drawing = Drawing(name)
    sides = [(-width, -width, inner + width, 0), (-width, inner, inner + width, inner + width),
             (-width, 0, 0, inner), (inner, 0, inner + width, inner)]
    for box in sides:
        draw_p_plus(drawing, box)
    for box in nplus:
        drawing.rect(ACTIV, *box)
    return drawing.write(path)


def write_metal_case(path, layer, boxes, name="metal"):
    """Write boxes in nm on one metal layer, named as in METAL_LAYERS, in the order given."""
    drawing = Drawing(name)
    for box in boxes:
        drawing.rect(METAL_LAYERS[layer], *box)
    return drawing.write(path)


def beside(width, space, run, side="right", neighbour=NEIGHBOUR_WIDTH):
    """Return the box of a neighbour at space nm from a line of width nm drawn by wide_line, over run nm."""
    if side == "right":
        return (width + space, 0, width + space + neighbour, run)
    return (-space - neighbour, 0, -space, run)


def wide_line(width, run):
    """Return the box of a line of width nm that passes OVERHANG nm beyond a run from y = 0 at both ends."""
    return (0, -OVERHANG, width, run + OVERHANG)


def write_space_case(path, layer, width, space, run, neighbour=NEIGHBOUR_WIDTH, name="space"):
    """Write a line of width nm and a neighbour at space nm beside it over run nm."""
    return write_metal_case(path, layer, [wide_line(width, run), beside(width, space, run, neighbour=neighbour)],
                            name=name)


def write_notch_case(path, layer, wide, narrow, space, run, name="notch"):
    """Write one U-shaped polygon: a wide arm and a narrow arm space nm apart over run nm, joined below."""
    drawing = Drawing(name)
    base = 1000
    right = wide + space + narrow
    drawing.polygon(METAL_LAYERS[layer], [(0, -base), (right, -base), (right, run), (wide + space, run),
                                          (wide + space, 0), (wide, 0), (wide, run), (0, run)])
    return drawing.write(path)


def write_stub_case(path, layer, wide, wide_length, narrow, narrow_length, space, name="stub"):
    """Write a line wide over its first wide_length nm and narrow beyond, with a neighbour along its left edge."""
    drawing = Drawing(name)
    total = wide_length + narrow_length
    drawing.polygon(METAL_LAYERS[layer], [(0, 0), (wide, 0), (wide, wide_length), (narrow, wide_length),
                                          (narrow, total), (0, total)])
    drawing.rect(METAL_LAYERS[layer], -space - NEIGHBOUR_WIDTH, 0, -space, total)
    return drawing.write(path)


def write_two_tops(path):
    """Write a GDS with two top cells."""
    drawing = Drawing("first")
    drawing.rect(ACTIV, 0, 0, 1000, 1000)
    second = drawing.library.new_cell("second")
    second.add(gdstk.rectangle((0, 0), (1, 1), layer=ACTIV[0], datatype=ACTIV[1]))
    return drawing.write(path)

"""Hand-made MIM arrays for the geometric check"""

from cases.geometry_cases import Drawing
from grismo.layout.rules import (METAL5, METAL5_TEXT, MIM, TOPMETAL1, TOPMETAL2, TOPMETAL2_TEXT, TOPVIA1, TOPVIA2,
                                 VMIM)

# Unit drawing, in nm
UNIT = 7000
PITCH = 8000
INSET = 350
VIA_HALF = 450
STRAP_HALF = 1000
BUS_GAP = 3000
DUMMY = "."

# Strap offset of each group inside its unit: A straps go up to a bus, B straps down
STRAP_X = {"A": 2000, "B": 5000}


def write_capacitor_case(path, rows, shifts=None, sizes=None, labels=None, extra=None):
    """Draw a MIM array from rows of A, B and dummy letters, top row first, and write it to path.

    shifts: {(row, column): dx in nm} moves a unit sideways. sizes: {(row, column): (width, height)} in nm.
    labels: {net: text or None}; by default top_a, top_b and bottom each carry their own name.
    extra: {net: text} of a second label to put on a net.
    """
    shifts = shifts or {}
    sizes = sizes or {}
    names = {"A": "top_a", "B": "top_b", DUMMY: "bottom"}
    labels = {**{net: net for net in names.values()}, **(labels or {})}
    drawing = Drawing("capacitor_case")
    count = len(rows)
    width = len(rows[0]) * PITCH
    height = count * PITCH

    # Units, top row first
    for index, letters in enumerate(rows):
        row = count - 1 - index
        for column, letter in enumerate(letters):
            x0 = column * PITCH + shifts.get((index, column), 0)
            y0 = row * PITCH
            unit_width, unit_height = sizes.get((index, column), (UNIT, UNIT))
            drawing.rect(MIM, x0, y0, x0 + unit_width, y0 + unit_height)
            drawing.rect(METAL5, x0 - 600, y0 - 600, x0 + unit_width + 600, y0 + unit_height + 600)
            drawing.rect(TOPMETAL1, x0 + INSET, y0 + INSET, x0 + unit_width - INSET, y0 + unit_height - INSET)
            drawing.rect(VMIM, x0 + 1000, y0 + 1000, x0 + 1420, y0 + 1420)
            if letter == DUMMY:
                drawing.rect(TOPVIA1, x0 + 3000, y0 + 3000, x0 + 3420, y0 + 3420)
                continue

            # Via on the plate and a strap to the group's bus
            x = x0 + STRAP_X[letter]
            y = y0 + UNIT // 2
            drawing.rect(TOPVIA2, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
            if letter == "A":
                drawing.rect(TOPMETAL2, x - STRAP_HALF, y - STRAP_HALF, x + STRAP_HALF, height + BUS_GAP)
            else:
                drawing.rect(TOPMETAL2, x - STRAP_HALF, -BUS_GAP, x + STRAP_HALF, y + STRAP_HALF)

    # Buses, sheet and labels
    drawing.rect(TOPMETAL2, -2000, height + BUS_GAP, width, height + BUS_GAP + 2000)
    drawing.rect(TOPMETAL2, -2000, -BUS_GAP - 2000, width, -BUS_GAP)
    drawing.rect(METAL5, -2000, -2000, width + 1000, height + 1000)
    for net, x, y, layer in (("top_a", -1000, height + BUS_GAP + 1000, TOPMETAL2_TEXT),
                             ("top_b", -1000, -BUS_GAP - 1000, TOPMETAL2_TEXT),
                             ("bottom", -1000, -1000, METAL5_TEXT)):
        if labels.get(net):
            drawing.label(layer, labels[net], x, y)
        if (extra or {}).get(net):
            drawing.label(layer, extra[net], x + 500, y)
    drawing.library.write_gds(str(path))
    return path

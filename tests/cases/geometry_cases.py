"""Hand-made layouts for the geometric check"""

import gdstk

from grismo.layout.rules import (ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, NWELL, PSD,
                                 RING_CONT_PITCH, VIA1)

# Finger drawing, in nm
GATE_LENGTH = 500
ACTIV_HALF = 600
STRIP = 425
PAD_HALF = 145
CONT_HALF = 80
VIA_HALF = 95
BUS_HALF = 200
BUS_PITCH = 700
RING_WIDTH = 600
RING_SPACE = 1000
ROW_PITCH = 14000
DUMMY = "."

# Ring contacts and notches
SIDES = ("bottom", "top", "left", "right")
CONT_SIZE = 2 * CONT_HALF
REGULAR_STRETCH = RING_CONT_PITCH - CONT_SIZE     # between two contacts of a regular run
NOTCH_DEPTH = 300
NOTCH_LENGTH = 1000


class Drawing:
    """A gdstk cell drawn in integer nm."""

    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def polygon(self, layer, points):
        self.cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in points], layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))

    def write(self, path):
        self.library.write_gds(str(path))
        return path

    def via(self, x, y):
        self.rect(VIA1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        self.rect(METAL1, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
        self.rect(METAL2, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)

    def contact(self, x, y):
        self.rect(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)
        self.rect(METAL1, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)


def nets_of(letter):
    """Return the (gate, source, drain) bus names of a finger letter; a dummy has all three on b."""
    if letter == DUMMY:
        return "b", "b", "b"
    return "g" + letter.lower(), "s", "d" + letter.lower()


def draw_row(drawing, letters, y, pitch, shifts, widths, row, unlabelled, start=0, extra=None):
    """Draw one row of fingers at height y with their gate buses above and diffusion buses below.

    start: x of the first finger. unlabelled: bus names to leave without a label, or None for no labels.
    extra: {bus name: text} of a second label to put on a bus.
    """
    height = max(widths.get((row, column), 2000) for column in range(len(letters)))
    gates = sorted({nets_of(letter)[0] for letter in letters})
    below = ["s"] + sorted({nets_of(letter)[2] for letter in letters} - {"b"}) + ["b"]
    gate_y = {name: y + height + 1000 + index * BUS_PITCH for index, name in enumerate(gates)}
    below_y = {name: y - 1000 - index * BUS_PITCH for index, name in enumerate(below)}
    xs = []

    for column, letter in enumerate(letters):
        x = start + column * pitch + shifts.get((row, column), 0)
        xs.append(x)
        width = widths.get((row, column), 2000)
        gate, source, drain = nets_of(letter)

        # Device, gate contact above
        drawing.rect(ACTIV, x - ACTIV_HALF, y, x + ACTIV_HALF, y + width)
        drawing.rect(GATPOLY, x - GATE_LENGTH // 2, y - 200, x + GATE_LENGTH // 2, y + width + 600)
        drawing.contact(x, y + width + 430)
        drawing.rect(METAL1, x - PAD_HALF, y + width + 430, x + PAD_HALF, gate_y[gate])
        drawing.via(x, gate_y[gate])

        # Diffusion contacts, strips down to the buses
        for dx, net in ((-STRIP, source), (STRIP, drain)):
            drawing.contact(x + dx, y + width // 2)
            drawing.rect(METAL1, x + dx - PAD_HALF, below_y[net], x + dx + PAD_HALF, y + width // 2)
            drawing.via(x + dx, below_y[net])

    # Buses across the row, each labelled at its left end
    left, right = min(xs) - 1000, max(xs) + 1000
    for name, centre in list(gate_y.items()) + list(below_y.items()):
        drawing.rect(METAL2, left, centre - BUS_HALF, right, centre + BUS_HALF)
        if unlabelled is not None and name not in unlabelled:
            drawing.label(METAL2_TEXT, name, left + 200, centre)
        if name in (extra or {}):
            drawing.label(METAL2_TEXT, extra[name], right - 200, centre)
    return min(below_y.values()) - BUS_HALF, max(gate_y.values()) + BUS_HALF, left, right


def contact_run(start, stop, stretch):
    """Return the (low, high) spans of a run of contacts at the ring pitch from start to stop (nm).

    The run leaves stretch nm without a contact at its middle, and contacts as far out as fit on both sides.
    """
    low = (start + stop) // 2 - stretch // 2
    high = low + stretch
    spans = []
    while low - CONT_SIZE >= start:
        spans.append((low - CONT_SIZE, low))
        low -= RING_CONT_PITCH
    while high + CONT_SIZE <= stop:
        spans.append((high, high + CONT_SIZE))
        high += RING_CONT_PITCH
    return sorted(spans)


def draw_ring_contacts(drawing, box, bare, stretch):
    """Draw one line of contacts along the middle of each ring side, with one contact in each corner.

    Each side's run lies beside the inside only, between the corner contacts. bare: sides drawn without
    their run. stretch: {side: nm without a contact at the middle of that side's run}.
    """
    x0, y0, x1, y1 = box
    middle = RING_WIDTH // 2

    # Corners
    for x in (x0 - middle, x1 + middle):
        for y in (y0 - middle, y1 + middle):
            drawing.rect(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)

    # Runs beside the inside
    lines = {"bottom": (y0 - middle, x0, x1, False), "top": (y1 + middle, x0, x1, False),
             "left": (x0 - middle, y0, y1, True), "right": (x1 + middle, y0, y1, True)}
    for side, (fixed, start, stop, vertical) in lines.items():
        if side in bare:
            continue
        for low, high in contact_run(start, stop, (stretch or {}).get(side, REGULAR_STRETCH)):
            if vertical:
                drawing.rect(CONT, fixed - CONT_HALF, low, fixed + CONT_HALF, high)
            else:
                drawing.rect(CONT, low, fixed - CONT_HALF, high, fixed + CONT_HALF)


def notch_box(box, notch):
    """Return the box of a notch at the middle of the ring's left side, outside the ring or into its inside."""
    x0, y0, x1, y1 = box
    middle = (y0 + y1) // 2
    if notch == "outside":
        return (x0 - RING_WIDTH - NOTCH_DEPTH, middle - NOTCH_LENGTH // 2, x0 - RING_WIDTH, middle + NOTCH_LENGTH // 2)
    return (x0, middle - NOTCH_LENGTH // 2, x0 + NOTCH_DEPTH, middle + NOTCH_LENGTH // 2)


def draw_ring(drawing, box, kind, gaps, overlap, label, contacts=True, bare=(), stretch=None, notch=None):
    """Draw a ring of Activ and Metal1 round box, with a label for each name of label (comma separated).

    gaps is {layer name: gap in nm} cut in the right side. contacts: False draws no Cont. bare and stretch
    shape the contacts as draw_ring_contacts says. notch: {layer name: "outside" or "inside"}, a notch in
    the left side of that layer's loop.
    """
    x0, y0, x1, y1 = box
    width = RING_WIDTH
    sides = [(x0 - width, y0 - width, x1 + width, y0),   # bottom
             (x0 - width, y1, x1 + width, y1 + width),   # top
             (x0 - width, y0, x0, y1)]                   # left
    for name, layer in (("Activ", ACTIV), ("Metal1", METAL1)):
        for side in sides:
            drawing.rect(layer, *side)
        gap = gaps.get(name, 0)
        middle = (y0 + y1) // 2
        if overlap:
            # Draw the right side as two pieces that overlap, and repeat the corners
            drawing.rect(layer, x1, y0 - width, x1 + width, middle + 500)
            drawing.rect(layer, x1, middle - 500, x1 + width, y1 + width)
        else:
            drawing.rect(layer, x1, y0, x1 + width, middle)
            drawing.rect(layer, x1, middle + gap, x1 + width, y1)
        if name in (notch or {}):
            drawing.rect(layer, *notch_box(box, notch[name]))
    if contacts:
        draw_ring_contacts(drawing, box, bare, stretch)
    if kind == "p":
        # Implant as a ring, 30 nm past the Activ on both edges
        grow = 30
        outer = (x0 - width - grow, y0 - width - grow, x1 + width + grow, y1 + width + grow)
        inner = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
        drawing.rect(PSD, outer[0], outer[1], outer[2], inner[1])
        drawing.rect(PSD, outer[0], inner[3], outer[2], outer[3])
        drawing.rect(PSD, outer[0], inner[1], inner[0], inner[3])
        drawing.rect(PSD, inner[2], inner[1], outer[2], inner[3])

        # Cover an Activ notch too, so that the ring stays p+
        if "Activ" in (notch or {}):
            nx0, ny0, nx1, ny1 = notch_box(box, notch["Activ"])
            drawing.rect(PSD, nx0 - grow, ny0 - grow, nx1 + grow, ny1 + grow)
    else:
        drawing.rect(NWELL, x0 - width - 240, y0 - width - 240, x1 + width + 240, y1 + width + 240)
    for index, text in enumerate(label.split(",") if label else ()):
        drawing.label(METAL1_TEXT, text, (x0 + x1) // 2 + index * 1000, y0 - width // 2)


def write_case(path, rows, pitch=1500, shifts=None, widths=None, ring="p", gaps=None, overlap=False,
               labels=True, missing=(), extra=None, outside=None, second_ring=None, name="case", contacts=True,
               bare=(), stretch=None, notch=None):
    """Write a hand-made cell of finger rows inside a guard ring, and return its path.

    rows: strings of group letters, DUMMY for a dummy. shifts: {(row, column): dx in nm}.
    widths: {(row, column): gate width in nm}. ring: "p", "n" or None. gaps: {layer name: nm}.
    labels: False leaves every label out. missing: bus names left without a label.
    extra: {bus name: text} of a second label on a bus, or {"ring": text} on the ring.
    outside: a row of letters drawn beside the ring, outside it. second_ring: the kind of a ring
    labelled w, drawn 3 um outside the first. contacts, bare, stretch and notch shape the guard ring
    as draw_ring says.
    """
    drawing = Drawing(name)
    unlabelled = tuple(missing) if labels else None
    bounds = []
    for row, letters in enumerate(rows):
        bounds.append(draw_row(drawing, letters, -row * ROW_PITCH, pitch, shifts or {}, widths or {}, row,
                               unlabelled, extra=extra))
    bottom = min(bound[0] for bound in bounds)
    top = max(bound[1] for bound in bounds)
    left = min(bound[2] for bound in bounds)
    right = max(bound[3] for bound in bounds)
    box = (left - RING_SPACE, bottom - RING_SPACE, right + RING_SPACE, top + RING_SPACE)
    if ring:
        ring_label = "b"
        if "ring" in (extra or {}):
            ring_label += "," + extra["ring"]
        draw_ring(drawing, box, ring, gaps or {}, overlap, ring_label if labels else "", contacts, bare, stretch,
                  notch)
    if second_ring:
        space = RING_WIDTH + 3000
        wider = (box[0] - space, box[1] - space, box[2] + space, box[3] + space)
        draw_ring(drawing, wider, second_ring, {}, False, "w" if labels else "")
    if outside:
        draw_row(drawing, outside, 0, pitch, {}, {}, 0, unlabelled, start=box[2] + 5000)
    drawing.library.write_gds(str(path))
    return path


def write_empty_ring(path, gaps=None, name="ring"):
    """Write a guard ring with nothing inside."""
    drawing = Drawing(name)
    draw_ring(drawing, (0, 0, 10000, 10000), "p", gaps or {}, False, "b")
    drawing.library.write_gds(str(path))
    return path

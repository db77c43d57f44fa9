"""MIM capacitor array"""

from grismo.cell import Device, new_cell
from grismo.layout import devices, rules

PORTS = ("top_a", "top_b", "bottom")

# Dummy unit in a row string; its devices are named D1, D2 and so on
DUMMY = "."

# Project choices, in nm
UNIT_SPACE = 1000             # least MIM to MIM; MIM.b asks 600
STRAP = rules.TOPMETAL2_WIDTH
VIA_OFFSET = 1000             # each TopVia2 above and below a unit's middle
TIE_CLEAR = 1000              # MIM edge to a dummy's TopVia1
SHEET_MARGIN = 2000           # Metal5 sheet beyond the outer MIM edges

# Routing above the array, in nm from the top MIM edge; the same below, mirrored
TIE_REACH = TIE_CLEAR + rules.TOPVIA1_SIZE + rules.TOPMETAL1_OVER_TOPVIA1
JUMPER_LOW = TIE_REACH + rules.TOPMETAL1_SPACE + 20
STRAP_END = JUMPER_LOW + 2 * rules.TOPMETAL1_OVER_TOPVIA2 + rules.TOPVIA2_SIZE
INNER_BUS = STRAP_END + rules.TOPMETAL2_SPACE
OUTER_BUS = INNER_BUS + STRAP + rules.TOPMETAL2_SPACE
JUMPER_HIGH = OUTER_BUS + 2 * rules.TOPMETAL1_OVER_TOPVIA2 + rules.TOPVIA2_SIZE


def top_name(letter):
    return "top_" + letter.lower()


class Mirrored:
    """Draws in the upper half of the array's routing, or mirrored about its middle into the lower half."""

    def __init__(self, cell, height, lower):
        self.cell = cell
        self.height = height
        self.lower = lower

    def rect(self, layer, box):
        x0, y0, x1, y1 = box
        if self.lower:
            y0, y1 = self.height - y1, self.height - y0
        self.cell.rect(layer, (x0, y0, x1, y1))


def caparray(params):
    """Generate a cap_cmim array from a CapArray parameter object.

    The bottom plates share one Metal5 sheet. Each column is split into an upper and a lower half of
    one group each. A TopMetal2 strap over a half's units leads to a bus above or below the array, so
    that no strap crosses a unit of the other group. The upper half mirrors the lower half with A and B
    exchanged, so both groups have one routing length and one via count.
    """
    pattern = params.pattern
    cell = new_cell(params.name, about=f"cap_cmim array of 2 groups, rows {' / '.join(reversed(pattern))}")
    unit_cell = devices.cap_cell(cell.library, params.unit_nm)
    unit = params.unit_nm

    # Space the units so that the top plates keep TM1.b; the PCell's plate inset follows the unit size
    inset = plate_inset(unit_cell)
    space = max(UNIT_SPACE, rules.TOPMETAL1_SPACE - 2 * inset)
    pitch = unit + -(-space // rules.GRID) * rules.GRID

    # Dummy ring round the groups' rows, bottom row first
    columns = params.columns + 2
    rows = [DUMMY * columns] + [DUMMY + row + DUMMY for row in pattern] + [DUMMY * columns]
    width = (columns - 1) * pitch + unit
    height = (len(rows) - 1) * pitch + unit
    size = (("w", f"{unit / 1000:g}u"), ("l", f"{unit / 1000:g}u"))

    # Units, dummy ties and group vias
    numbers = {}
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            x0, y0 = column * pitch, row * pitch
            cell.place(unit_cell, x0, y0)
            numbers[letter] = numbers.get(letter, 0) + 1
            if letter == DUMMY:
                tie(cell, unit, inset, x0, y0, outward(row, column, len(rows), columns))
                cell.devices.append(Device(f"D{numbers[letter]}", "cap_cmim", ("bottom", "bottom"), size))
                continue
            top_vias(cell, x0 + unit // 2, y0 + unit // 2)
            cell.devices.append(Device(f"C{letter}{numbers[letter]}", "cap_cmim", (top_name(letter), "bottom"),
                                       size))

    # Bottom plate sheet under every unit and tie
    cell.rect(rules.METAL5, (-SHEET_MARGIN, -SHEET_MARGIN, width + SHEET_MARGIN, height + SHEET_MARGIN))

    # Straps of each half to its bus: odd columns straight to the inner bus, even columns under it
    first_via = unit // 2 - VIA_OFFSET - rules.TOPVIA2_SIZE // 2 - rules.TOPMETAL2_OVER_TOPVIA2
    half_row = (params.rows // 2 + 1) * pitch + first_via
    for lower in (False, True):
        draw = Mirrored(cell, height, lower)
        for column in range(1, columns - 1):
            x = column * pitch + unit // 2
            if column % 2:
                draw.rect(rules.TOPMETAL2, (x - STRAP // 2, half_row, x + STRAP // 2, height + INNER_BUS + STRAP))
            else:
                draw.rect(rules.TOPMETAL2, (x - STRAP // 2, half_row, x + STRAP // 2, height + STRAP_END))
                jumper(draw, x, height)

        # Buses over the odd and the even columns
        odd = (pitch + unit // 2, (columns - 3) * pitch + unit // 2)
        even = (2 * pitch + unit // 2, (columns - 2) * pitch + unit // 2)
        draw.rect(rules.TOPMETAL2, (odd[0] - STRAP // 2, height + INNER_BUS, odd[1] + STRAP // 2,
                                    height + INNER_BUS + STRAP))
        draw.rect(rules.TOPMETAL2, (even[0] - STRAP // 2, height + OUTER_BUS, even[1] + STRAP // 2,
                                    height + OUTER_BUS + STRAP))

    # Join each group's two buses down one side: A over the left dummy column, B over the right
    left = unit // 2
    right = (columns - 1) * pitch + unit // 2
    cell.rect(rules.TOPMETAL2, (left - STRAP // 2, height + INNER_BUS, pitch + unit // 2, height + INNER_BUS + STRAP))
    cell.rect(rules.TOPMETAL2, (left - STRAP // 2, -OUTER_BUS - STRAP, 2 * pitch + unit // 2, -OUTER_BUS))
    cell.port("top_a", "TopMetal2", (left - STRAP // 2, -OUTER_BUS - STRAP, left + STRAP // 2,
                                     height + INNER_BUS + STRAP))
    cell.rect(rules.TOPMETAL2, ((columns - 2) * pitch + unit // 2, height + OUTER_BUS, right + STRAP // 2,
                                height + OUTER_BUS + STRAP))
    cell.rect(rules.TOPMETAL2, ((columns - 3) * pitch + unit // 2, -INNER_BUS - STRAP, right + STRAP // 2,
                                -INNER_BUS))
    cell.port("top_b", "TopMetal2", (right - STRAP // 2, -INNER_BUS - STRAP, right + STRAP // 2,
                                     height + OUTER_BUS + STRAP))

    # Bottom plate port in the sheet's free lower left corner
    cell.port("bottom", "Metal5", (-SHEET_MARGIN, -SHEET_MARGIN, 0, 0))
    return cell.finish()


def jumper(draw, x, height):
    """Take an even column's strap under the inner bus to the outer bus: TopVia2, TopMetal1, TopVia2."""
    half = rules.TOPVIA2_SIZE // 2
    enclosure = rules.TOPMETAL1_OVER_TOPVIA2
    draw.rect(rules.TOPMETAL1, (x - STRAP // 2, height + JUMPER_LOW, x + STRAP // 2, height + JUMPER_HIGH))
    for bottom in (height + JUMPER_LOW + enclosure, height + OUTER_BUS + enclosure):
        draw.rect(rules.TOPVIA2, (x - half, bottom, x + half, bottom + rules.TOPVIA2_SIZE))


def outward(row, column, rows, columns):
    """Return the side on which a dummy unit's tie leaves: the corners go left and right."""
    if column == 0:
        return "left"
    if column == columns - 1:
        return "right"
    return "down" if row == 0 else "up"


def plate_inset(unit_cell):
    """Return the least distance in nm from the MIM edge in to the top plate's edge of a unit cell."""
    boxes = {}
    for polygon in unit_cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in (rules.MIM, rules.TOPMETAL1):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault(key, []).append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    if len(boxes.get(rules.MIM, [])) != 1 or len(boxes.get(rules.TOPMETAL1, [])) != 1:
        raise RuntimeError(f"capacitor: device {unit_cell.name} is not one MIM with one top plate")
    (mim,), (plate,) = boxes[rules.MIM], boxes[rules.TOPMETAL1]
    return min(plate[0] - mim[0], plate[1] - mim[1], mim[2] - plate[2], mim[3] - plate[3])


def tie(cell, unit, inset, x0, y0, side):
    """Tie a dummy's top plate to the Metal5 sheet: a TopMetal1 bar out past the MIM edge and a TopVia1."""
    half = rules.TOPMETAL1_WIDTH // 2
    via = rules.TOPVIA1_SIZE
    middle = unit // 2
    overlap = inset + rules.TOPMETAL1_WIDTH

    # Bar from inside the plate to past the MIM edge, the via at its outer end
    if side in ("left", "right"):
        y = y0 + middle
        if side == "left":
            bar = (x0 - TIE_REACH, y - half, x0 + overlap, y + half)
            hole = (x0 - TIE_CLEAR - via, y - via // 2, x0 - TIE_CLEAR, y + via // 2)
        else:
            bar = (x0 + unit - overlap, y - half, x0 + unit + TIE_REACH, y + half)
            hole = (x0 + unit + TIE_CLEAR, y - via // 2, x0 + unit + TIE_CLEAR + via, y + via // 2)
    else:
        x = x0 + middle
        if side == "down":
            bar = (x - half, y0 - TIE_REACH, x + half, y0 + overlap)
            hole = (x - via // 2, y0 - TIE_CLEAR - via, x + via // 2, y0 - TIE_CLEAR)
        else:
            bar = (x - half, y0 + unit - overlap, x + half, y0 + unit + TIE_REACH)
            hole = (x - via // 2, y0 + unit + TIE_CLEAR, x + via // 2, y0 + unit + TIE_CLEAR + via)
    cell.rect(rules.TOPMETAL1, bar)
    cell.rect(rules.TOPVIA1, hole)


def top_vias(cell, x, y):
    """Draw two TopVia2 on a unit's top plate, centred on x, under its half's strap."""
    half = rules.TOPVIA2_SIZE // 2
    for centre in (y - VIA_OFFSET, y + VIA_OFFSET):
        cell.rect(rules.TOPVIA2, (x - half, centre - half, x + half, centre + half))

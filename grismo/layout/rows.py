"""Rows of one-finger devices"""

from dataclasses import dataclass, field

from grismo.cell import Device
from grismo.layout import rules

# Space between the Activ of neighbouring fingers, in nm (Act.b asks 210)
FINGER_SPACE = 320

# Dummy finger in a row string; its devices are named D1, D2 and so on
DUMMY = "."

# Bulk track, drawn above the first row, between rows and below the last row
BULK = "b"

# Metal1 line from a finger to its track; M1.a asks 160
LINE_WIDTH = 160


def snap(value):
    """Round a coordinate in nm up to the grid."""
    return -(-value // rules.GRID) * rules.GRID


def finger_geometry(device_cell):
    """Read the Activ, gate and thick-oxide boxes and the two source/drain strips of a one-finger device."""
    boxes = {"activ": [], "poly": [], "metal": [], "oxide": []}
    names = {rules.ACTIV: "activ", rules.GATPOLY: "poly", rules.METAL1: "metal", rules.THICK_GATE_OX: "oxide"}
    for polygon in device_cell.polygons:
        key = names.get((polygon.layer, polygon.datatype))
        if key:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes[key].append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    if not boxes["activ"] or not boxes["oxide"] or len(boxes["poly"]) != 1 or len(boxes["metal"]) != 2:
        raise RuntimeError(f"rows: device {device_cell.name} is not one thick-oxide finger with two strips")
    left, right = sorted(boxes["metal"])
    return {"activ": union(boxes["activ"]), "poly": boxes["poly"][0], "oxide": union(boxes["oxide"]),
            "left": left, "right": right}


def union(boxes):
    """Return the bounding box of several boxes."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def via1(cell, x, y):
    """Draw a Via1 centred at (x, y) with its Metal1 and Metal2 pads."""
    half = rules.VIA1_SIZE // 2
    pad = rules.PAD // 2
    cell.rect(rules.VIA1, (x - half, y - half, x + half, y + half))
    cell.rect(rules.METAL1, (x - pad, y - pad, x + pad, y + pad))
    cell.rect(rules.METAL2, (x - pad, y - pad, x + pad, y + pad))


def device_line(name, mos, d, g, s, b):
    """Return the schematic device of one finger."""
    return Device(name=name, model=mos.model, terminals=(d, g, s, b),
                  params=(("w", f"{mos.w_nm / 1000:g}u"), ("l", f"{mos.l_nm / 1000:g}u"), ("ng", "1")))


@dataclass(frozen=True)
class Group:
    """The drain, gate and source tracks of one group of fingers, and the side of the row its wiring takes.

    A group with up set is contacted above its row and wired to tracks above it, the others below,
    so that two groups on opposite sides are mirror images about the row.
    """

    drain: str
    gate: str
    source: str
    up: bool


@dataclass
class Plan:
    """Where the rows went: the tracks of each name, the array width and the side margins."""

    tracks: dict = field(default_factory=dict)
    array_width: int = 0
    x_left: int = 0
    x_right: int = 0
    slot: int = rules.PAD + rules.METAL1_SPACE

    def side_x(self, side, slot):
        """Return the x of a vertical Metal1 join in a slot beside the array, on the left or right."""
        offset = rules.METAL1_SPACE + rules.PAD // 2 + slot * self.slot
        return -offset if side == "left" else self.array_width + offset

    def label(self, cell, ports):
        """Draw every track, labelling the first track of each port name as the port."""
        for name, boxes in self.tracks.items():
            for number, box in enumerate(boxes):
                if number == 0 and name in ports:
                    cell.port(name, "Metal2", box)
                else:
                    cell.rect(rules.METAL2, box)

    def centres(self, names):
        """Return the y of every track of the given names."""
        return [(box[1] + box[3]) // 2 for name in names for box in self.tracks[name]]

    def join(self, cell, side, slot, names, reach=(), port=""):
        """Join the tracks of the given names with one Metal1 bar in a side slot.

        The bar runs from the lowest to the highest of these tracks, or over the tracks of reach as
        well, so that joins of several nets can be given one length. With port, the bar is labelled
        as that port.
        """
        x = self.side_x(side, slot)
        pad = rules.PAD // 2
        centres = self.centres(names)
        ends = centres + self.centres(reach)
        bar = (x - pad, min(ends) - pad, x + pad, max(ends) + pad)
        if port:
            cell.port(port, "Metal1", bar)
        else:
            cell.rect(rules.METAL1, bar)
        for centre in centres:
            via1(cell, x, centre)


class Stack:
    """Horizontal Metal2 tracks and device rows, placed from the top down."""

    def __init__(self, plan):
        self.plan = plan
        self.y = 0
        self.centres = {}

    def track(self, name):
        """Place the next track below the last one and return its centre."""
        centre = self.y - rules.TRACK_WIDTH // 2
        self.plan.tracks.setdefault(name, []).append(
            (self.plan.x_left, centre - rules.TRACK_WIDTH // 2, self.plan.x_right, centre + rules.TRACK_WIDTH // 2))
        self.y -= rules.TRACK_WIDTH + rules.TRACK_SPACE
        return centre

    def gap(self, height):
        """Move down by the given height and return the new y."""
        self.y -= height
        return self.y


def draw_rows(cell, mos, device_cell, rows, groups, stacks, side_slots=0, aliases=None):
    """Place rows of one-finger devices, each between its own tracks above and below.

    Each finger's drain and gate lines run to the tracks on its group's side of the row. Its source
    line runs to the source tracks on both sides.

    rows: strings of group letters, DUMMY for a dummy (all terminals on b). groups: {letter: Group}.
    stacks: for each row, the track names above it and below it, each listed from the row outwards.
    side_slots: Metal1 join slots to leave on each side. aliases: {track: net} for tracks that the
    cell joins to another net, as the schematic names them. A bulk track runs above the first row,
    between rows and below the last. Returns the Plan.
    """
    finger = finger_geometry(device_cell)
    activ, poly, oxide = finger["activ"], finger["poly"], finger["oxide"]
    activ_width = activ[2] - activ[0]
    activ_height = activ[3] - activ[1]
    pitch = snap(activ_width + FINGER_SPACE)
    pad = rules.PAD // 2
    line = LINE_WIDTH // 2
    strips = {"left": (finger["left"][0] + finger["left"][2]) // 2,
              "right": (finger["right"][0] + finger["right"][2]) // 2}
    gate_centre = (poly[0] + poly[2]) // 2

    # Gate contact beyond the Activ, as offsets from the Activ edge
    cont = rules.CONT_SIZE
    cont_near = rules.GATE_CONT_TO_ACTIV
    poly_reach = cont_near + cont + rules.POLY_OVER_GATE_CONT
    pad_near = cont_near - rules.METAL1_END_OVER_CONT
    pad_reach = cont_near + cont + rules.METAL1_END_OVER_CONT

    columns = len(rows[0])
    plan = Plan()
    plan.array_width = (columns - 1) * pitch + activ_width
    side = side_slots * plan.slot
    plan.x_left = -side - rules.METAL1_SPACE
    plan.x_right = plan.array_width + side + rules.METAL1_SPACE

    # Tracks and rows from the top down
    stack = Stack(plan)
    bulk_top = stack.track(BULK)
    counts = {}
    for letters, (above, below) in zip(rows, stacks):
        centres = {("up", name): stack.track(name) for name in reversed(above)}
        activ_top = stack.gap(pad_reach)
        activ_bottom = stack.gap(activ_height)
        stack.gap(pad_reach + rules.TRACK_SPACE)
        centres.update({("down", name): stack.track(name) for name in below})
        bulk_bottom = stack.track(BULK)
        device_y = activ_bottom - activ[1]

        for column, letter in enumerate(letters):
            x = column * pitch - activ[0]
            cell.place(device_cell, x, device_y)
            left = x + strips["left"]
            right = x + strips["right"]
            gate = x + gate_centre

            # Gate contact above the Activ for dummies and upper groups, below it for the others
            up = letter == DUMMY or groups[letter].up
            sign = 1 if up else -1
            edge = activ_top if up else activ_bottom

            def span(near, far):
                low, high = sorted((edge + sign * near, edge + sign * far))
                return low, high

            poly_low, poly_high = span(0, poly_reach)
            cell.rect(rules.GATPOLY, (x + poly[0], poly_low, x + poly[2], poly_high))
            cont_low, cont_high = span(cont_near, cont_near + cont)
            cell.rect(rules.CONT, (gate - cont // 2, cont_low, gate + cont // 2, cont_high))
            pad_low, pad_high = span(pad_near, pad_reach)
            cell.rect(rules.METAL1, (gate - pad, pad_low, gate + pad, pad_high))

            counts[letter] = counts.get(letter, 0) + 1
            if letter == DUMMY:
                # Tie the gate to the left strip, and both strips to the bulk tracks above and below
                cell.rect(rules.METAL1, (x + finger["left"][0], pad_low, gate + pad, pad_high))
                for centre in (left, right):
                    cell.rect(rules.METAL1, (centre - line, bulk_bottom, centre + line, bulk_top))
                    via1(cell, centre, bulk_top)
                    via1(cell, centre, bulk_bottom)
                cell.devices.append(device_line(f"D{counts[letter]}", mos, BULK, BULK, BULK, BULK))
                continue

            # Drain and gate lines out to their tracks on the group's side
            group = groups[letter]
            way = "up" if group.up else "down"
            for x_line, net, start in ((right, group.drain, edge), (gate, group.gate, pad_high if up else pad_low)):
                target = centres[(way, net)]
                low, high = sorted((start, target))
                cell.rect(rules.METAL1, (x_line - line, low, x_line + line, high))
                via1(cell, x_line, target)

            # Source line to its tracks on both sides, so that every group sees one source network
            targets = [centres[key] for key in (("up", group.source), ("down", group.source)) if key in centres]
            cell.rect(rules.METAL1, (left - line, min(targets + [activ_bottom]), left + line, max(targets + [activ_top])))
            for target in targets:
                via1(cell, left, target)
            schematic = [(aliases or {}).get(track, track) for track in (group.drain, group.gate, group.source)]
            cell.devices.append(device_line(f"M{letter}{counts[letter]}", mos, *schematic, BULK))

        # Thick oxide over the row, its gate contacts on both sides and the devices' own oxide
        cell.rect(rules.THICK_GATE_OX,
                  (min(-rules.THICK_OX_OVER_ACTIV, oxide[0] - activ[0]),
                   min(activ_bottom - poly_reach - rules.THICK_OX_OVER_POLY, device_y + oxide[1]),
                   plan.array_width + max(rules.THICK_OX_OVER_ACTIV, oxide[2] - activ[2]),
                   max(activ_top + poly_reach + rules.THICK_OX_OVER_POLY, device_y + oxide[3])))
        bulk_top = bulk_bottom
    return plan

"""Rows of one-finger devices"""

from dataclasses import dataclass, field

from grismo.cell import Device
from grismo.layout import rules

# Space between the Activ of neighbouring fingers, in nm (Act.b asks 210)
FINGER_SPACE = 320

# Dummy finger in a row string; its devices are named D1, D2 and so on
DUMMY = "."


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


class Tracks:
    """Horizontal Metal2 tracks, top to bottom, below a y coordinate."""

    def __init__(self, names, top):
        self.y = {}
        pitch = rules.TRACK_WIDTH + rules.TRACK_SPACE
        for index, name in enumerate(names):
            self.y[name] = top - rules.TRACK_WIDTH // 2 - index * pitch
        self.bottom = top - len(names) * pitch + rules.TRACK_SPACE

    def box(self, name, x0, x1):
        centre = self.y[name]
        return (x0, centre - rules.TRACK_WIDTH // 2, x1, centre + rules.TRACK_WIDTH // 2)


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

    def join(self, cell, side, slot, names):
        """Join the tracks of the given names with one Metal1 bar in a side slot."""
        x = self.side_x(side, slot)
        pad = rules.PAD // 2
        centres = [(box[1] + box[3]) // 2 for name in names for box in self.tracks[name]]
        cell.rect(rules.METAL1, (x - pad, min(centres) - pad, x + pad, max(centres) + pad))
        for centre in centres:
            via1(cell, x, centre)


def draw_rows(cell, mos, device_cell, rows, nets, gate_names, channel_names, side_slots=0, aliases=None):
    """Place rows of one-finger devices with their gate tracks above and channel tracks below.

    rows: strings of letters, DUMMY for a dummy (all terminals on b). nets: {letter: (drain, gate, source)},
    each a track name. side_slots: Metal1 join slots to leave on each side. aliases: {track: net} for
    tracks that the cell joins to another net, as the schematic names them. Returns the Plan.
    """
    finger = finger_geometry(device_cell)
    activ, poly, oxide = finger["activ"], finger["poly"], finger["oxide"]
    activ_width = activ[2] - activ[0]
    pitch = snap(activ_width + FINGER_SPACE)
    pad = rules.PAD // 2
    strips = {"left": (finger["left"][0] + finger["left"][2]) // 2,
              "right": (finger["right"][0] + finger["right"][2]) // 2}
    gate_centre = (poly[0] + poly[2]) // 2

    # Gate contact above the Activ
    cont = rules.CONT_SIZE
    cont_bottom = activ[3] + rules.GATE_CONT_TO_ACTIV
    poly_top = cont_bottom + cont + rules.POLY_OVER_GATE_CONT
    gate_pad = (gate_centre - pad, cont_bottom - rules.METAL1_END_OVER_CONT,
                gate_centre + pad, cont_bottom + cont + rules.METAL1_END_OVER_CONT)

    # Vertical plan of one row, from its top edge downwards
    track_pitch = rules.TRACK_WIDTH + rules.TRACK_SPACE
    device_height = gate_pad[3] - activ[1]
    columns = len(rows[0])
    plan = Plan(tracks={name: [] for name in gate_names + channel_names})
    plan.array_width = (columns - 1) * pitch + activ_width
    side = side_slots * plan.slot
    plan.x_left = -side - rules.METAL1_SPACE
    plan.x_right = plan.array_width + side + rules.METAL1_SPACE

    # Rows with active fingers all have every track, so that their pitch is one; rows of dummies only need b
    counts = {}
    top = 0
    for letters in rows:
        active = any(letter != DUMMY for letter in letters)
        row_gates = gate_names if active else ()
        row_channel = channel_names if active else ("b",)
        row_top = top
        gate_tracks = Tracks(row_gates, row_top)
        device_y = gate_tracks.bottom - rules.TRACK_SPACE - gate_pad[3]
        channel = Tracks(row_channel, device_y + activ[1] - rules.TRACK_SPACE)
        top -= (len(row_gates) * track_pitch + device_height + rules.TRACK_SPACE
                + len(row_channel) * track_pitch + rules.TRACK_SPACE)
        used = {"b"}

        for column, letter in enumerate(letters):
            x = column * pitch - activ[0]
            cell.place(device_cell, x, device_y)
            left = x + strips["left"]
            right = x + strips["right"]
            gate = x + gate_centre

            # Gate contact
            cell.rect(rules.GATPOLY, (x + poly[0], device_y + activ[3], x + poly[2], device_y + poly_top))
            cell.rect(rules.CONT, (gate - cont // 2, device_y + cont_bottom,
                                   gate + cont // 2, device_y + cont_bottom + cont))
            pad_box = (gate - pad, device_y + gate_pad[1], gate + pad, device_y + gate_pad[3])
            cell.rect(rules.METAL1, pad_box)

            # Strips down across the whole channel
            for centre in (left, right):
                cell.rect(rules.METAL1, (centre - pad, channel.bottom, centre + pad, device_y + activ[1]))

            counts[letter] = counts.get(letter, 0) + 1
            name = f"D{counts[letter]}" if letter == DUMMY else f"M{letter}{counts[letter]}"
            if letter == DUMMY:
                # Tie the gate to the left strip, and both strips to the bulk track
                cell.rect(rules.METAL1, (x + finger["left"][0], device_y + activ[3],
                                         x + finger["left"][2], pad_box[3]))
                cell.rect(rules.METAL1, (x + finger["left"][0], pad_box[1], pad_box[2], pad_box[3]))
                via1(cell, left, channel.y["b"])
                via1(cell, right, channel.y["b"])
                cell.devices.append(device_line(name, mos, "b", "b", "b", "b"))
                continue

            drain, gate_net, source = nets[letter]
            used.update((drain, gate_net, source))
            via1(cell, left, channel.y[source])
            via1(cell, right, channel.y[drain])
            cell.rect(rules.METAL1, (gate - pad, pad_box[1], gate + pad, row_top))
            via1(cell, gate, gate_tracks.y[gate_net])
            schematic = [(aliases or {}).get(track, track) for track in (drain, gate_net, source)]
            cell.devices.append(device_line(name, mos, *schematic, "b"))

        # Thick oxide over the row, its gate contacts and the devices' own oxide
        cell.rect(rules.THICK_GATE_OX,
                  (min(-rules.THICK_OX_OVER_ACTIV, oxide[0] - activ[0]),
                   device_y + min(poly[1] - rules.THICK_OX_OVER_POLY, oxide[1]),
                   plan.array_width + max(rules.THICK_OX_OVER_ACTIV, oxide[2] - activ[2]),
                   device_y + max(poly_top + rules.THICK_OX_OVER_POLY, oxide[3])))

        # Tracks that the row uses
        for name in row_gates:
            if name in used:
                plan.tracks[name].append(gate_tracks.box(name, plan.x_left, plan.x_right))
        for name in row_channel:
            if name in used:
                plan.tracks[name].append(channel.box(name, plan.x_left, plan.x_right))
    return plan

"""Common-centroid differential pair"""

import gdstk

from grismo.cell import Device, new_cell
from grismo.layout import devices, rules
from grismo.layout.ring import p_ring

PORTS = ("da", "db", "ga", "gb", "s", "b")

# Space between the Activ of neighbouring fingers, in nm (Act.b asks 210)
FINGER_SPACE = 320


def finger_geometry(device_cell):
    """Read the Activ box, the gate box and the two source/drain strips of a one-finger device."""
    boxes = {"activ": [], "poly": [], "metal": []}
    names = {rules.ACTIV: "activ", rules.GATPOLY: "poly", rules.METAL1: "metal"}
    for polygon in device_cell.polygons:
        key = names.get((polygon.layer, polygon.datatype))
        if key:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes[key].append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    if len(boxes["activ"]) < 1 or len(boxes["poly"]) != 1 or len(boxes["metal"]) != 2:
        raise RuntimeError(f"pair: device {device_cell.name} is not one finger with two strips")
    activ = (min(b[0] for b in boxes["activ"]), min(b[1] for b in boxes["activ"]),
             max(b[2] for b in boxes["activ"]), max(b[3] for b in boxes["activ"]))
    left, right = sorted(boxes["metal"])
    return {"activ": activ, "poly": boxes["poly"][0], "left": left, "right": right}


def snap(value):
    """Round a coordinate in nm up to the grid."""
    return -(-value // rules.GRID) * rules.GRID


class Tracks:
    """Horizontal Metal2 tracks, top to bottom, below or above a y coordinate."""

    def __init__(self, names, top):
        self.y = {}
        pitch = rules.TRACK_WIDTH + rules.TRACK_SPACE
        for index, name in enumerate(names):
            centre = top - rules.TRACK_WIDTH // 2 - index * pitch
            self.y[name] = centre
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


def diffpair(params):
    """Generate a common-centroid differential pair from a DiffPair parameter object."""
    pcell, pcell_params = devices.mos_request(params.device)
    paths = devices.export([(pcell, pcell_params)])
    key = devices.device_key(pcell, pcell_params)

    cell = new_cell(params.name, about=f"common-centroid pair, rows {' / '.join(params.rows)}")
    device_cell = devices.load(cell.library, key, paths[key])
    finger = finger_geometry(device_cell)
    activ, poly = finger["activ"], finger["poly"]
    activ_width = activ[2] - activ[0]
    pitch = snap(activ_width + FINGER_SPACE)
    pad = rules.PAD // 2
    strip_centres = {"left": (finger["left"][0] + finger["left"][2]) // 2,
                     "right": (finger["right"][0] + finger["right"][2]) // 2}
    gate_centre = (poly[0] + poly[2]) // 2

    # Gate contact geometry above the Activ
    cont = rules.CONT_SIZE
    cont_bottom = activ[3] + rules.GATE_CONT_TO_ACTIV
    poly_top = cont_bottom + cont + rules.POLY_OVER_GATE_CONT
    gate_pad = (gate_centre - pad, cont_bottom - rules.METAL1_END_OVER_CONT,
                gate_centre + pad, cont_bottom + cont + rules.METAL1_END_OVER_CONT)

    # Vertical plan of one row, from its top edge downwards
    gate_tracks_height = 2 * (rules.TRACK_WIDTH + rules.TRACK_SPACE)
    channel_names = ("s", "da", "db", "b")
    channel_height = len(channel_names) * (rules.TRACK_WIDTH + rules.TRACK_SPACE)
    row_height = (gate_tracks_height + (gate_pad[3] - activ[1]) + rules.TRACK_SPACE
                  + channel_height + rules.TRACK_SPACE)

    columns = len(params.rows[0]) + 2 * params.dummies
    array_width = (columns - 1) * pitch + activ_width
    side = 3 * (rules.PAD + rules.METAL1_SPACE) if len(params.rows) > 1 else 0
    x_left = -side - rules.METAL1_SPACE
    x_right = array_width + side + rules.METAL1_SPACE

    # Devices and wiring of each row
    track_boxes = {name: [] for name in ("ga", "gb") + channel_names}
    counts = {"A": 0, "B": 0, "D": 0}
    for row_number, pattern in enumerate(params.rows):
        top = -row_number * row_height
        gate_tracks = Tracks(("ga", "gb"), top)
        device_y = gate_tracks.bottom - rules.TRACK_SPACE - gate_pad[3]
        channel = Tracks(channel_names, device_y + activ[1] - rules.TRACK_SPACE)
        letters = "D" * params.dummies + pattern + "D" * params.dummies

        for column, letter in enumerate(letters):
            x = column * pitch - activ[0]
            cell.place(device_cell, x, device_y)
            left = x + strip_centres["left"]
            right = x + strip_centres["right"]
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

            if letter == "D":
                counts["D"] += 1
                name = f"D{counts['D']}"
                cell.rect(rules.METAL1, (x + finger["left"][0], device_y + activ[3],
                                         x + finger["left"][2], pad_box[3]))
                cell.rect(rules.METAL1, (x + finger["left"][0], pad_box[1], pad_box[2], pad_box[3]))
                via1(cell, left, channel.y["b"])
                via1(cell, right, channel.y["b"])
                cell.devices.append(device_line(name, params.device, "b", "b", "b", "b"))
                continue

            group = letter.lower()
            counts[letter] += 1
            name = f"M{letter}{counts[letter]}"
            via1(cell, left, channel.y["s"])
            via1(cell, right, channel.y["d" + group])
            cell.rect(rules.METAL1, (gate - pad, pad_box[1], gate + pad, top))
            via1(cell, gate, gate_tracks.y["g" + group])
            cell.devices.append(device_line(name, params.device, "d" + group, "g" + group, "s", "b"))

        # Thick oxide over the row and its gate contacts
        cell.rect(rules.THICK_GATE_OX, (-rules.THICK_OX_OVER_ACTIV, device_y + poly[1] - rules.THICK_OX_OVER_POLY,
                                        array_width + rules.THICK_OX_OVER_ACTIV,
                                        device_y + poly_top + rules.THICK_OX_OVER_POLY))

        for name in ("ga", "gb"):
            track_boxes[name].append(gate_tracks.box(name, x_left, x_right))
        for name in channel_names:
            track_boxes[name].append(channel.box(name, x_left, x_right))

    # Join the tracks of all rows on the sides
    if len(params.rows) > 1:
        sides = {"ga": 0, "da": 1, "s": 2, "gb": 0, "db": 1}
        for name, slot in sides.items():
            boxes = track_boxes[name]
            offset = rules.METAL1_SPACE + pad + slot * (rules.PAD + rules.METAL1_SPACE)
            x = -offset if name in ("ga", "da", "s") else array_width + offset
            centres = [(b[1] + b[3]) // 2 for b in boxes]
            cell.rect(rules.METAL1, (x - pad, min(centres) - pad, x + pad, max(centres) + pad))
            for centre in centres:
                via1(cell, x, centre)

    # Tracks and port labels
    for name, boxes in track_boxes.items():
        for number, box in enumerate(boxes):
            if number == 0 and name != "b":
                cell.port(name, "Metal2", box)
            else:
                cell.rect(rules.METAL2, box)

    # Guard ring around everything, tied to the bulk track of each row
    x0, y0, x1, y1 = cell.bbox()
    space = round(params.ring_space * 1000)
    inner = (-snap(space - x0), -snap(space - y0), snap(x1 + space), snap(y1 + space))
    p_ring(cell, inner, net="b")
    for box in track_boxes["b"]:
        centre = (box[1] + box[3]) // 2
        cell.rect(rules.METAL2, (inner[0] - rules.RING_WIDTH, box[1], inner[2] + rules.RING_WIDTH, box[3]))
        via1(cell, inner[0] - rules.RING_WIDTH // 2, centre)
        via1(cell, inner[2] + rules.RING_WIDTH // 2, centre)
    return cell.finish()


def device_line(name, mos, d, g, s, b):
    """Return the schematic device of one finger."""
    return Device(name=name, model=mos.model, terminals=(d, g, s, b),
                  params=(("w", f"{mos.w_nm / 1000:g}u"), ("l", f"{mos.l_nm / 1000:g}u"), ("ng", "1")))

"""Matched MOS array"""

from grismo.cell import new_cell
from grismo.layout import devices
from grismo.layout.ring import guard_ring
from grismo.layout.rows import DUMMY, draw_rows


def ports(params):
    """Return the ports of an array: gate, source, one drain a group, bulk."""
    return ("g", "s") + tuple(drain_name(letter) for letter in params.letters) + ("b",)


def drain_name(letter):
    return "d" + letter.lower()


def mosarray(params):
    """Generate a MOS array from a MosArray parameter object: the groups' units inside a ring of dummy units."""
    pattern = params.pattern
    cell = new_cell(params.name, about=f"MOS array of {params.groups} groups, rows {' / '.join(pattern)}")
    device_cell = devices.mos_cell(cell.library, params.device)

    # Active rows between dummy units, and a dummy row above and below
    width = params.columns + 2
    rows = [DUMMY * width] + [DUMMY + row + DUMMY for row in pattern] + [DUMMY * width]
    nets = {letter: (drain_name(letter), "g", "s") for letter in params.letters}
    drains = tuple(drain_name(letter) for letter in params.letters)
    left = ["g", "s"] + list(drains[0::2])
    right = list(drains[1::2])
    plan = draw_rows(cell, params.device, device_cell, rows, nets, ("g",), ("s",) + drains + ("b",),
                     side_slots=max(len(left), len(right)))

    # Join each net's tracks of all rows on the sides
    for slot, name in enumerate(left):
        plan.join(cell, "left", slot, [name])
    for slot, name in enumerate(right):
        plan.join(cell, "right", slot, [name])

    plan.label(cell, ("g", "s") + drains)
    guard_ring(cell, params.device.model, params.ring_space, plan.tracks["b"])
    return cell.finish()

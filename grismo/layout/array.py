"""Matched MOS array"""

from grismo.cell import new_cell
from grismo.layout import devices
from grismo.layout.ring import guard_ring
from grismo.layout.rows import DUMMY, Group, draw_rows


def ports(params):
    """Return the ports of an array: gate, source, one drain a group, bulk."""
    return ("g", "s") + tuple(drain_name(letter) for letter in params.letters) + ("b",)


def drain_name(letter):
    return "d" + letter.lower()


def stacks(params):
    """Return the tracks above and below each row of the array, dummy rows included.

    Groups A, C, ... are wired above each row and B, D, ... below it. The drain tracks on each side
    swap order from one row to the next, so that every group has its drains as near the devices as
    every other group, summed over an even number of rows.
    """
    upper = [drain_name(letter) for letter in params.letters[0::2]]
    lower = [drain_name(letter) for letter in params.letters[1::2]]
    rows = [((), ())]
    for row in range(params.rows):
        order = 1 if row % 2 == 0 else -1
        rows.append((("s", *upper[::order], "g"), ("s", *lower[::order], "g")))
    return rows + [((), ())]


def mosarray(params):
    """Generate a MOS array from a MosArray parameter object: the groups' units inside a ring of dummy units."""
    pattern = params.pattern
    cell = new_cell(params.name, about=f"MOS array of {params.groups} groups, rows {' / '.join(pattern)}")
    device_cell = devices.mos_cell(cell.library, params.device)

    # Active rows between dummy units, and a dummy row above and below
    width = params.columns + 2
    rows = [DUMMY * width] + [DUMMY + row + DUMMY for row in pattern] + [DUMMY * width]
    groups = {letter: Group(drain_name(letter), "g", "s", up=index % 2 == 0)
              for index, letter in enumerate(params.letters)}
    drains = [drain_name(letter) for letter in params.letters]
    plan = draw_rows(cell, params.device, device_cell, rows, groups, stacks(params),
                     side_slots=2 + len(drains))

    # Join the source and gate tracks on both sides, and every drain on both sides in opposite
    # slot orders, so that each group's two joins lie at the same summed distance from the array.
    # Every drain join spans all drain tracks, so that the joins of all groups have one length.
    for side, order in (("left", drains), ("right", drains[::-1])):
        plan.join(cell, side, 0, ["s"])
        plan.join(cell, side, 1, ["g"])
        for slot, name in enumerate(order, start=2):
            plan.join(cell, side, slot, [name], reach=drains)

    plan.label(cell, ("g", "s", *drains))
    guard_ring(cell, params.device.model, params.ring_space, plan.tracks["b"])
    return cell.finish()

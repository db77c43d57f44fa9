"""Interdigitated current mirror"""

from grismo.cell import new_cell
from grismo.layout import devices
from grismo.layout.ring import guard_ring
from grismo.layout.rows import DUMMY, Group, draw_rows

PORTS = ("in", "out", "s", "b")

# Reference units are wired above the row and output units below it
GROUPS = {"R": Group("in", "g", "s", up=True), "O": Group("out", "g", "s", up=False)}
STACK = (("s", "in", "g"), ("s", "out", "g"))


def mirror(params):
    """Generate a current mirror from a Mirror parameter object.

    The reference units are diode-connected inside the cell: their drains, and every gate, are the port in.
    """
    about = (f"current mirror of {params.reference_units} reference and {params.output_units} output units,"
             f" row {params.row}")
    cell = new_cell(params.name, about=about)
    device_cell = devices.mos_cell(cell.library, params.device)

    # One row of reference and output units between dummies
    ends = DUMMY * params.dummies
    plan = draw_rows(cell, params.device, device_cell, [ends + params.row + ends], GROUPS, [STACK],
                     side_slots=2, aliases={"g": "in"})

    # Join the source tracks, and tie the gates to the reference drains, on both sides
    for side in ("left", "right"):
        plan.join(cell, side, 0, ["s"])
        plan.join(cell, side, 1, ["g", "in"])

    plan.label(cell, ("in", "out", "s"))
    guard_ring(cell, params.device.model, params.ring_space, plan.tracks["b"])
    return cell.finish()

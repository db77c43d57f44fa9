"""Interdigitated current mirror"""

from grismo.cell import new_cell
from grismo.layout import devices
from grismo.layout.ring import guard_ring
from grismo.layout.rows import DUMMY, draw_rows

PORTS = ("in", "out", "s", "b")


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
    nets = {"R": ("in", "g", "s"), "O": ("out", "g", "s")}
    plan = draw_rows(cell, params.device, device_cell, [ends + params.row + ends], nets,
                     ("g",), ("s", "in", "out", "b"), side_slots=1,
                     aliases={"g": "in"})

    # Tie the gates to the reference drains
    plan.join(cell, "left", 0, ["g", "in"])

    plan.label(cell, ("in", "out", "s"))
    guard_ring(cell, params.device.model, params.ring_space, plan.tracks["b"])
    return cell.finish()

"""Common-centroid differential pair"""

from grismo.cell import new_cell
from grismo.layout import devices
from grismo.layout.ring import guard_ring
from grismo.layout.rows import DUMMY, draw_rows

PORTS = ("da", "db", "ga", "gb", "s", "b")


def diffpair(params):
    """Generate a common-centroid differential pair from a DiffPair parameter object."""
    cell = new_cell(params.name, about=f"common-centroid pair, rows {' / '.join(params.rows)}")
    device_cell = devices.mos_cell(cell.library, params.device)

    # Rows of A and B fingers between dummies
    ends = DUMMY * params.dummies
    rows = [ends + pattern + ends for pattern in params.rows]
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    joined = len(params.rows) > 1
    plan = draw_rows(cell, params.device, device_cell, rows, nets, ("ga", "gb"), ("s", "da", "db", "b"),
                     side_slots=3 if joined else 0)

    # Join the tracks of all rows on the sides
    if joined:
        for slot, name in enumerate(("ga", "da", "s")):
            plan.join(cell, "left", slot, [name])
        for slot, name in enumerate(("gb", "db")):
            plan.join(cell, "right", slot, [name])

    plan.label(cell, [name for name in PORTS if name != "b"])
    guard_ring(cell, params.device.model, params.ring_space, plan.tracks["b"])
    return cell.finish()


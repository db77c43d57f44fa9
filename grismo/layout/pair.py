"""Common-centroid differential pair"""

from grismo.cell import new_cell
from grismo.layout import devices
from grismo.layout.ring import guard_ring
from grismo.layout.rows import DUMMY, Group, draw_rows

PORTS = ("da", "db", "ga", "gb", "s", "b")

# Group A is wired above each row and group B below it, each with a source track next to the row
GROUPS = {"A": Group("da", "ga", "s", up=True), "B": Group("db", "gb", "s", up=False)}
STACK = (("s", "da", "ga"), ("s", "db", "gb"))


def diffpair(params):
    """Generate a common-centroid differential pair from a DiffPair parameter object."""
    cell = new_cell(params.name, about=f"common-centroid pair, rows {' / '.join(params.rows)}")
    device_cell = devices.mos_cell(cell.library, params.device)

    # Rows of A and B fingers between dummies
    ends = DUMMY * params.dummies
    rows = [ends + pattern + ends for pattern in params.rows]
    joined = len(params.rows) > 1
    plan = draw_rows(cell, params.device, device_cell, rows, GROUPS, [STACK] * len(rows),
                     side_slots=3 if joined else 1)

    # Join the source tracks on both sides, and the tracks of A on the left and of B on the right.
    # Label both source joins as the port s, so that the tail can be wired to either side alike
    plan.join(cell, "left", 0, ["s"], port="s")
    plan.join(cell, "right", 0, ["s"], port="s")
    if joined:
        for slot, (a, b) in enumerate((("da", "db"), ("ga", "gb")), start=1):
            plan.join(cell, "left", slot, [a])
            plan.join(cell, "right", slot, [b])

    plan.label(cell, ("da", "db", "ga", "gb"))
    guard_ring(cell, params.device.model, params.ring_space, plan.tracks["b"])
    return cell.finish()

"""Guard rings"""

from grismo.cell import new_cell
from grismo.layout import rules
from grismo.layout.rows import snap, via1
from grismo.params import to_grid

PORTS = ("b",)


def contacts_along(cell, start, stop, fixed, vertical):
    """Draw one row of contacts from start to stop (nm) on a ring side centred at fixed."""
    size = rules.CONT_SIZE
    count = max(1, (stop - start - size) // rules.RING_CONT_PITCH + 1)
    span = (count - 1) * rules.RING_CONT_PITCH + size
    first = start + (stop - start - span) // 2
    first -= first % rules.GRID
    for index in range(count):
        low = first + index * rules.RING_CONT_PITCH
        if vertical:
            cell.rect(rules.CONT, (fixed - size // 2, low, fixed + size // 2, low + size))
        else:
            cell.rect(rules.CONT, (low, fixed - size // 2, low + size, fixed + size // 2))


def contact_lines(width):
    """Return the offsets of the contact lines across a ring side of the given width, from its inner edge."""
    usable = width - 2 * rules.CONT_IN_ACTIV - rules.CONT_SIZE
    count = usable // rules.RING_CONT_PITCH + 1
    span = (count - 1) * rules.RING_CONT_PITCH
    first = (width - span) // 2
    return [first - first % rules.GRID + index * rules.RING_CONT_PITCH for index in range(count)]


def ring(cell, inner, width, net="b", label=True):
    """Draw the Activ, Metal1 and contacts of a ring whose inner edge is the box inner.

    Returns the outer box. The Metal1 of the ring's bottom side is labelled as port net.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),   # bottom
        (outer[0], y1, outer[2], outer[3]),   # top
        (outer[0], y0, x0, y1),               # left
        (x1, y0, outer[2], y1),               # right
    ]

    # Diffusion and metal of each side
    for box in sides:
        cell.rect(rules.ACTIV, box)
    for box in sides[1:]:
        cell.rect(rules.METAL1, box)
    if label:
        cell.port(net, "Metal1", sides[0])
    else:
        cell.rect(rules.METAL1, sides[0])

    # Contacts, corners on the horizontal sides only
    for offset in contact_lines(width):
        contacts_along(cell, outer[0] + rules.CONT_IN_ACTIV, outer[2] - rules.CONT_IN_ACTIV, y0 - offset, False)
        contacts_along(cell, outer[0] + rules.CONT_IN_ACTIV, outer[2] - rules.CONT_IN_ACTIV, y1 + offset, False)
        contacts_along(cell, y0 + rules.CONT_SPACE, y1 - rules.CONT_SPACE, x0 - offset, True)
        contacts_along(cell, y0 + rules.CONT_SPACE, y1 - rules.CONT_SPACE, x1 + offset, True)
    return outer


def p_ring(cell, inner, net="b", label=True):
    """Draw a p+ substrate ring (Activ, pSD, Cont, Metal1) whose inner edge is the box inner."""
    outer = ring(cell, inner, rules.RING_WIDTH, net, label)

    # Implant over the whole ring
    x0, y0, x1, y1 = inner
    grow = rules.PSD_OVER_ACTIV
    hole = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
    for box in [
        (outer[0] - grow, outer[1] - grow, outer[2] + grow, hole[1]),
        (outer[0] - grow, hole[3], outer[2] + grow, outer[3] + grow),
        (outer[0] - grow, hole[1], hole[0], hole[3]),
        (hole[2], hole[1], outer[2] + grow, hole[3]),
    ]:
        cell.rect(rules.PSD, box)
    return outer


def n_ring(cell, inner, net="b", label=True):
    """Draw an n-well ring (NWell, Activ, Cont, Metal1) whose inner edge is the box inner.

    The NWell covers the ring and everything inside it, so that the ring ties one well.
    """
    outer = ring(cell, inner, rules.NTAP_WIDTH, net, label)
    grow = rules.NWELL_OVER_TIE
    cell.rect(rules.NWELL, (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow))
    return outer


def guard_ring(cell, model, space_um, bulk_tracks):
    """Draw the guard ring that suits the model around the cell, and tie the bulk tracks to it.

    A p+ substrate ring goes round NMOS devices and an n-well ring round PMOS devices, space_um
    outside the cell drawn so far. Each bulk track is carried out to both ring sides on Metal2.
    """
    x0, y0, x1, y1 = cell.bbox()
    space = round(space_um * 1000)
    inner = (-snap(space - x0), -snap(space - y0), snap(x1 + space), snap(y1 + space))
    if model.endswith("pmos"):
        draw, width = n_ring, rules.NTAP_WIDTH
    else:
        draw, width = p_ring, rules.RING_WIDTH
    outer = draw(cell, inner, net="b")
    for box in bulk_tracks:
        centre = (box[1] + box[3]) // 2
        cell.rect(rules.METAL2, (inner[0] - width, box[1], inner[2] + width, box[3]))
        via1(cell, inner[0] - width // 2, centre)
        via1(cell, inner[2] + width // 2, centre)
    return outer


def ring_cell(params):
    """Generate a stand-alone guard ring from a GuardRing parameter object; its one port b is the ring."""
    kind = "p+ substrate ring" if params.kind == "p" else "n-well ring"
    inner = (0, 0, to_grid(params.width, "width"), to_grid(params.height, "height"))
    cell = new_cell(params.name, about=f"{kind}, {params.width:g} x {params.height:g} um inside")
    draw = p_ring if params.kind == "p" else n_ring
    draw(cell, inner, net="b")
    return cell.finish()

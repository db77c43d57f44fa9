"""Guard rings"""

from grismo.layout import rules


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


def p_ring(cell, inner, net="b", label=True):
    """Draw a p+ substrate ring (Activ, pSD, Cont, Metal1) whose inner edge is the box inner.

    Returns the outer box. The Metal1 of the ring is labelled as port net.
    """
    x0, y0, x1, y1 = inner
    width = rules.RING_WIDTH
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

    # Implant over the whole ring
    grow = rules.PSD_OVER_ACTIV
    hole = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
    for box in [
        (outer[0] - grow, outer[1] - grow, outer[2] + grow, hole[1]),
        (outer[0] - grow, hole[3], outer[2] + grow, outer[3] + grow),
        (outer[0] - grow, hole[1], hole[0], hole[3]),
        (hole[2], hole[1], outer[2] + grow, hole[3]),
    ]:
        cell.rect(rules.PSD, box)

    # Contacts, corners on the horizontal sides only
    middle = width // 2
    contacts_along(cell, outer[0] + rules.CONT_IN_ACTIV, outer[2] - rules.CONT_IN_ACTIV, y0 - middle, False)
    contacts_along(cell, outer[0] + rules.CONT_IN_ACTIV, outer[2] - rules.CONT_IN_ACTIV, y1 + middle, False)
    inner_start = y0 + rules.CONT_SPACE
    inner_stop = y1 - rules.CONT_SPACE
    contacts_along(cell, inner_start, inner_stop, x0 - middle, True)
    contacts_along(cell, inner_start, inner_stop, x1 + middle, True)
    return outer

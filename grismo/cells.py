"""Cell catalogue"""

from dataclasses import dataclass

from grismo.layout import array, capacitor, mirror, pair, ring
from grismo.params import CapArray, DiffPair, GuardRing, Mirror, Mos, MosArray

# Unit devices
PAIR_DEVICE = Mos("sg13_hv_nmos", w=2.0, l=0.5)
MIRROR_DEVICE = Mos("sg13_hv_nmos", w=6.0, l=2.0)
ARRAY_DEVICE = Mos("sg13_hv_pmos", w=4.0, l=1.0)

# Port directions for the LEF
PAIR_DIRECTIONS = {"da": "inout", "db": "inout", "ga": "input", "gb": "input", "s": "inout", "b": "ground"}
MIRROR_DIRECTIONS = {"in": "input", "out": "output", "s": "inout", "b": "ground"}
RING_DIRECTIONS = {"p": {"b": "ground"}, "n": {"b": "power"}}
CAP_DIRECTIONS = {"top_a": "inout", "top_b": "inout", "bottom": "inout"}


@dataclass(frozen=True)
class Entry:
    """One catalogue cell: its generator, its parameters and ports."""

    generator: object
    params: object
    ports: tuple
    directions: dict


def array_directions(params):
    directions = {"g": "input", "s": "inout", "b": "power"}
    directions.update({name: "inout" for name in array.ports(params) if name.startswith("d")})
    return directions


def catalogue():
    """Return every cell of the release as {name: Entry}."""
    cells = {}
    pairs = {
        "diffpair_n_s": ("ABBA",),
        "diffpair_n_m": ("ABBA", "BAAB"),
        "diffpair_n_l": ("ABBAABBA", "BAABBAAB"),
    }
    for name, rows in pairs.items():
        params = DiffPair(name, PAIR_DEVICE, rows)
        cells[name] = Entry(pair.diffpair, params, pair.PORTS, PAIR_DIRECTIONS)

    # Mirrors: reference units and ratio
    mirrors = {"mirror_n_s": (2, 1), "mirror_n_m": (2, 2), "mirror_n_l": (2, 4)}
    for name, (reference, ratio) in mirrors.items():
        params = Mirror(name, MIRROR_DEVICE, reference_units=reference, ratio=ratio)
        cells[name] = Entry(mirror.mirror, params, mirror.PORTS, MIRROR_DIRECTIONS)

    # Arrays: rows, columns and groups
    arrays = {"mosarray_p_s": (2, 4, 2), "mosarray_p_m": (4, 4, 4), "mosarray_p_l": (4, 8, 4)}
    for name, (rows, columns, groups) in arrays.items():
        params = MosArray(name, ARRAY_DEVICE, rows=rows, columns=columns, groups=groups)
        cells[name] = Entry(array.mosarray, params, array.ports(params), array_directions(params))

    # Guard rings: kind and inner size in um
    for kind in ("p", "n"):
        for size, inner in (("s", 10.0), ("m", 20.0), ("l", 40.0)):
            params = GuardRing(f"ring_{kind}_{size}", kind, inner, inner)
            cells[params.name] = Entry(ring.ring_cell, params, ring.PORTS, RING_DIRECTIONS[kind])

    # Capacitor arrays: active rows and columns of 7 x 7 um units
    for size, active in (("s", 2), ("m", 4), ("l", 6)):
        params = CapArray(f"capmim_{size}", active, active)
        cells[params.name] = Entry(capacitor.caparray, params, capacitor.PORTS, CAP_DIRECTIONS)
    return cells

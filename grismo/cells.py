"""Cell catalogue"""

from grismo.layout.pair import PORTS as PAIR_PORTS, diffpair
from grismo.params import DiffPair, Mos

PAIR_DEVICE = Mos("sg13_hv_nmos", w=2.0, l=0.5)

# Port directions for the LEF
PAIR_DIRECTIONS = {"da": "inout", "db": "inout", "ga": "input", "gb": "input", "s": "inout", "b": "ground"}


def catalogue():
    """Return every cell of the release as {name: (generator, parameters, ports, directions)}."""
    pairs = {
        "diffpair_n_s": ("ABBA",),
        "diffpair_n_m": ("ABBA", "BAAB"),
        "diffpair_n_l": ("ABBAABBA", "BAABBAAB"),
    }
    cells = {}
    for name, rows in pairs.items():
        cells[name] = (diffpair, DiffPair(name, PAIR_DEVICE, rows), PAIR_PORTS, PAIR_DIRECTIONS)
    return cells

"""View builder"""

import argparse
import sys
import time
from pathlib import Path

from grismo import lef, netlist
from grismo.layout import devices
from grismo.cells import catalogue
from grismo.params import CapArray

ROOT = Path(__file__).resolve().parents[1]


def build(names=None, root=ROOT, commit=False):
    """Write the GDS, SPICE schematic and LEF of each named cell (all by default) under build/.

    With commit, also write the committed copies in cells/ and lef/.
    """
    cells = catalogue()
    names = names or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"build: unknown cell {', '.join(unknown)}")
    for folder in ("build/gds", "build/lef", "build/cells", "cells", "lef"):
        (root / folder).mkdir(parents=True, exist_ok=True)

    # Export every device that the cells need in one KLayout run; a ring has none
    requests = []
    for name in names:
        params = cells[name].params
        if hasattr(params, "device"):
            requests.append(devices.mos_request(params.device))
        elif isinstance(params, CapArray):
            requests.append(devices.cap_request(params.unit_nm))
    devices.export(requests)

    for name in names:
        start = time.time()
        entry = cells[name]
        cell = entry.generator(entry.params)
        cell.write_gds(root / "build" / "gds" / f"{name}.gds")
        spice = netlist.subcircuit(cell, entry.ports)
        abstract = lef.abstract(cell, entry.ports, entry.directions)

        # Write the built views, and the committed copies that [[rebuilt]] compares
        views = [("build/cells", spice, "spice"), ("build/lef", abstract, "lef")]
        if commit:
            views += [("cells", spice, "spice"), ("lef", abstract, "lef")]
        for folder, text, suffix in views:
            (root / folder / f"{name}.{suffix}").write_text(text)
        x0, y0, x1, y1 = cell.bbox()
        print(f"build: {name}: {len(cell.devices)} devices, {(x1 - x0) / 1000:.2f} x {(y1 - y0) / 1000:.2f} um,"
              f" {time.time() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write every view of the catalogue's cells")
    parser.add_argument("cells", nargs="*", help="cell names (default: all)")
    parser.add_argument("--commit", action="store_true", help="also write the committed cells/ and lef/ copies")
    args = parser.parse_args(argv)
    build(args.cells, commit=args.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())

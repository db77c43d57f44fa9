"""Own checks"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def catalogue_paths(root=ROOT):
    """Return the built GDS path of every catalogue cell."""
    from grismo.cells import catalogue
    return [root / "build" / "gds" / f"{name}.gds" for name in catalogue()]

"""Shared test fixtures"""

import pytest

from grismo.cells import catalogue


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Generate every catalogue cell once; return {name: (cell, params, ports, gds path)}."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name, entry in catalogue().items():
        print(f"tests: generating {name}")
        cell = entry.generator(entry.params)
        path = folder / f"{name}.gds"
        cell.write_gds(path)
        cells[name] = (cell, entry.params, entry.ports, path)
    return cells

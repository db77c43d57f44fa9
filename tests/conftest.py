"""Shared test fixtures"""

import pytest

from grismo.cells import catalogue
from grismo.sizing.cmfb import SenseSizes
from grismo.sizing.device import Tables
from grismo.sizing.fcs import FcsSizes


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


# Sizing inputs: the committed tables and the sizes in the code
@pytest.fixture(scope="session")
def tables():
    return Tables()


@pytest.fixture(scope="session")
def sizes():
    return FcsSizes()


@pytest.fixture(scope="session")
def sense():
    return SenseSizes()

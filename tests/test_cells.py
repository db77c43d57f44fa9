"""Every catalogue cell"""

import pytest

from grismo.cells import catalogue
from nets import gds_labels


@pytest.mark.parametrize("name", list(catalogue()))
def test_ports_labelled(built, name):
    cell, _, ports, path = built[name]
    labels = gds_labels(path)
    for port in ports:
        assert port in {entry.name for entry in cell.ports}, f"{name}: no port {port}"
        assert labels.count(port) >= 1, f"{name}: no label {port} in the GDS"

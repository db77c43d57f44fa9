"""Device export"""

import klayout.db as kdb
import pytest

from grismo.layout import devices
from grismo.params import Mos

DEVICE = Mos("sg13_hv_nmos", w=2.0, l=0.5)
FINGERS = (1, 2)


def requests():
    return [devices.mos_request(DEVICE, fingers=fingers) for fingers in FINGERS]


def gate_area(path):
    """Return the GatPoly AND Activ area of a device GDS in um^2."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    return (poly & activ).area() * layout.dbu ** 2


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    print("devices: exporting the one- and two-finger device")
    return devices.export(requests(), cache=tmp_path_factory.mktemp("devices"))


@pytest.mark.parametrize("fingers", FINGERS)
def test_gate_area_is_w_l_ng(exported, fingers):
    pcell, params = devices.mos_request(DEVICE, fingers=fingers)
    path = exported[devices.device_key(pcell, params)]
    expected = 2.0 * 0.5 * fingers
    area = gate_area(path)
    print(f"devices: {path.name} ng={fingers} gate area {area:.6f} um^2, W x L x ng {expected:.6f} um^2")
    assert area == pytest.approx(expected, abs=1e-6)


def test_two_finger_request_asks_for_total_width():
    pcell, params = devices.mos_request(DEVICE, fingers=2)
    assert (pcell, params) == ("nmosHV", {"w": "4u", "l": "0.5u", "ng": "2"})


def test_one_klayout_run_then_cache(tmp_path, capsys):
    # First export
    with capsys.disabled():
        print("\ndevices: first export into an empty cache")
    devices.export(requests(), cache=tmp_path)
    first = capsys.readouterr().out
    exporting = [line for line in first.splitlines() if "exporting" in line]
    assert exporting == ["devices: exporting 2 device(s) with KLayout"], first
    assert len(list(tmp_path.glob("*.gds"))) == 2

    # Second export from the cache
    with capsys.disabled():
        print("devices: second export of the same devices")
    devices.export(requests(), cache=tmp_path)
    second = capsys.readouterr().out
    assert "exporting" not in second, second

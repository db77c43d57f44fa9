"""Device export"""

import shutil

import gdstk
import klayout.db as kdb
import pytest

from grismo.layout import devices
from grismo.params import Mos

DEVICE = Mos("sg13_hv_nmos", w=2.0, l=0.5)
FINGERS = (1, 2)


def requests():
    return [devices.mos_request(DEVICE, fingers=fingers) for fingers in FINGERS]


def say(capsys, text):
    """Print a progress line past pytest's capture."""
    with capsys.disabled():
        print(text)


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


# Damaged cache entries

def truncate(path):
    """Cut the device file to half its length."""
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return "differs from its digest"


def move_gate(path):
    """Move the first GatPoly polygon by 1 um in x with gdstk. The file stays readable."""
    library = gdstk.read_gds(str(path))
    gates = [polygon for polygon in library.cells[0].polygons if (polygon.layer, polygon.datatype) == (5, 0)]
    assert gates, f"{path} has no GatPoly polygon"
    moved = gates[0].bounding_box()[0][0] + 1.0
    gates[0].translate(1.0, 0)
    library.write_gds(str(path))

    # Read it back
    gates = [polygon for polygon in gdstk.read_gds(str(path)).cells[0].polygons
             if (polygon.layer, polygon.datatype) == (5, 0)]
    assert gates[0].bounding_box()[0][0] == pytest.approx(moved)
    return "differs from its digest"


def delete_digest(path):
    """Remove the digest beside the device."""
    devices.digest_path(path).unlink()
    return "has no digest"


def garble_digest(path):
    """Replace the digest by a line of text."""
    devices.digest_path(path).write_text("not a digest\n")
    return f"has a garbled digest ({devices.digest_path(path)})"


@pytest.mark.parametrize("damage", [truncate, move_gate, delete_digest, garble_digest],
                         ids=lambda damage: damage.__name__)
def test_damaged_device_is_exported_again(exported, tmp_path, capsys, damage):
    request = devices.mos_request(DEVICE)
    fresh = exported[devices.device_key(*request)]

    # Copy a fresh device and its digest into a new cache
    path = tmp_path / fresh.name
    shutil.copy(fresh, path)
    shutil.copy(devices.digest_path(fresh), devices.digest_path(path))

    # Damage it
    reason = damage(path)
    say(capsys, f"\ndevices: {damage.__name__} on {path.name}, expecting \"{reason}\"")

    # Export again, with one line that names the file
    devices.export([request], cache=tmp_path)
    output = capsys.readouterr().out
    lines = [line for line in output.splitlines() if line.startswith("devices: ")]
    assert lines == [f"devices: {path} {reason}; exporting it again",
                     "devices: exporting 1 device(s) with KLayout"], output
    say(capsys, f"devices: printed \"{lines[0]}\"")

    # Compare with the fresh export
    assert path.read_bytes() == fresh.read_bytes()
    assert devices.digest_path(path).read_text() == devices.digest_path(fresh).read_text()
    say(capsys, f"devices: {path.name} and its digest equal a fresh export")

    # Use the cache
    devices.export([request], cache=tmp_path)
    assert "exporting" not in capsys.readouterr().out
    say(capsys, "devices: the next export uses the cache")


def test_unreadable_fresh_export_names_file(tmp_path, monkeypatch, capsys):
    # Stand in for the export script with one that writes a file gdstk can't read
    script = tmp_path / "garbage_export.py"
    script.write_text("import json\n"
                      "for device in json.load(open(request)):\n"
                      "    open(device['path'], 'wb').write(b'garbage')\n")
    monkeypatch.setattr(devices, "EXPORT_SCRIPT", script)
    request = devices.mos_request(DEVICE)
    path = tmp_path / f"{devices.device_key(*request)}.gds"
    say(capsys, f"\ndevices: exporting {path.name} with a script that writes garbage")

    with pytest.raises(RuntimeError, match=f"gdstk can't read {path}") as error:
        devices.export([request], cache=tmp_path)
    say(capsys, f"devices: raised \"{error.value}\"")
    assert not devices.digest_path(path).exists()


# Cache key

def old_version():
    return "KLayout 0.28.0"


def old_library(kit=devices.KIT):
    return "0" * 64


@pytest.mark.parametrize("name, stand_in", [("klayout_version", old_version), ("library_digest", old_library)])
def test_key_follows_klayout_and_library(tmp_path, monkeypatch, capsys, name, stand_in):
    request = devices.mos_request(DEVICE)
    real = getattr(devices, name)
    say(capsys, f"\ndevices: {name} is {real()!r} on this machine")

    # Export with this machine's kit and KLayout
    devices.export([request], cache=tmp_path)
    current = devices.device_key(*request)
    capsys.readouterr()

    # Change to another value: a new key and a new export
    monkeypatch.setattr(devices, name, stand_in)
    other = devices.device_key(*request)
    say(capsys, f"devices: {name} {stand_in()!r} gives key {other}, against {current}")
    assert other != current
    devices.export([request], cache=tmp_path)
    assert "devices: exporting 1 device(s) with KLayout" in capsys.readouterr().out
    assert (tmp_path / f"{other}.gds").exists()

    # Change back: the first key again, and the cache is used
    monkeypatch.setattr(devices, name, real)
    assert devices.device_key(*request) == current
    devices.export([request], cache=tmp_path)
    assert "exporting" not in capsys.readouterr().out
    say(capsys, f"devices: back on {real()!r}, key {current} is used from the cache")


# Missing kit and program

def test_missing_kit_is_named(tmp_path, capsys):
    request = devices.mos_request(DEVICE)
    say(capsys, "\ndevices: asking for the made-up kit nokit")
    for name, call in [("library_digest", lambda: devices.library_digest("nokit")),
                       ("device_key", lambda: devices.device_key(*request, kit="nokit")),
                       ("export", lambda: devices.export([request], cache=tmp_path, kit="nokit"))]:
        with pytest.raises(RuntimeError, match=r"kit 'nokit' has no KLayout set-up at \S*/nokit/") as error:
            call()
        say(capsys, f"devices: {name} raised \"{error.value}\"")


def test_unset_pdk_root_is_named(monkeypatch, capsys):
    say(capsys, "\ndevices: asking for the library digest without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set") as error:
        devices.library_digest()
    say(capsys, f"devices: library_digest raised \"{error.value}\"")


def test_missing_klayout_is_named(tmp_path, monkeypatch, capsys):
    request = devices.mos_request(DEVICE)
    say(capsys, "\ndevices: asking for the KLayout version with an empty PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    devices.klayout_version.cache_clear()
    try:
        for name, call in [("klayout_version", devices.klayout_version),
                           ("export", lambda: devices.export([request], cache=tmp_path))]:
            with pytest.raises(RuntimeError, match="the klayout program is not on PATH") as error:
                call()
            say(capsys, f"devices: {name} raised \"{error.value}\"")
    finally:
        devices.klayout_version.cache_clear()

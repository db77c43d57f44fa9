"""Device cache"""

import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "devices"
EXPORT_SCRIPT = Path(__file__).with_name("pcell_export.py")
KIT = "ihp-sg13g2"

# PCell of each kit model
PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "cap_cmim": "cmim",
}


def um(nm):
    """Return a length in nm as a PCell parameter string in um."""
    return f"{nm / 1000:g}u"


def device_key(pcell, params):
    """Return the cache name of one device: PCell name and a hash of its parameters.

    The hash also takes in the export script, so that a change to it exports every device again.
    """
    text = json.dumps([pcell, sorted(params.items()), EXPORT_SCRIPT.read_text()])
    return f"{pcell}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def mos_request(mos, fingers=1):
    """Return the PCell name and parameters of a MOS device."""
    pcell = PCELLS[mos.model]
    params = {"w": um(mos.w_nm * fingers), "l": um(mos.l_nm), "ng": str(fingers)}
    return pcell, params


def cap_request(side_nm):
    """Return the PCell name and parameters of a square cap_cmim unit."""
    return PCELLS["cap_cmim"], {"w": um(side_nm), "l": um(side_nm)}


def klayout_env(kit=KIT):
    """Return the environment in which KLayout finds the kit's PCells."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    setup = Path(pdk_root) / kit / "libs.tech" / "klayout"
    if not setup.is_dir():
        raise RuntimeError(f"devices: kit {kit!r} has no KLayout set-up at {setup}")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(setup)
    env.setdefault("HOME", tempfile.gettempdir())
    return env


def export(requests, cache=CACHE, kit=KIT):
    """Write every missing device of the requests into the cache with one KLayout process.

    requests: iterable of (pcell, params). Returns {key: path}.
    """
    env = klayout_env(kit)
    cache.mkdir(parents=True, exist_ok=True)
    paths = {}
    missing = []
    for pcell, params in requests:
        key = device_key(pcell, params)
        path = cache / f"{key}.gds"
        paths[key] = path
        if not path.exists() and all(entry["name"] != key for entry in missing):
            missing.append({"name": key, "pcell": pcell, "params": params, "path": str(path)})
    if missing:
        print(f"devices: exporting {len(missing)} device(s) with KLayout")
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
            json.dump(missing, handle)
            request = handle.name
        try:
            result = subprocess.run(
                ["klayout", "-zz", "-rd", f"request={request}", "-r", str(EXPORT_SCRIPT)],
                env=env, capture_output=True, text=True, timeout=600)
        finally:
            os.unlink(request)
        print(result.stdout, end="")
        if result.returncode != 0 or any(not Path(entry["path"]).exists() for entry in missing):
            raise RuntimeError(f"devices: KLayout export failed\n{result.stdout}\n{result.stderr}")
    return paths


def load(library, key, path):
    """Add a cached device cell to a gdstk library once and return it."""
    for cell in library.cells:
        if cell.name == key:
            return cell
    source = gdstk.read_gds(str(path))
    cells = [cell for cell in source.cells if cell.name == key]
    if len(cells) != 1:
        raise RuntimeError(f"devices: {path} does not hold one cell named {key}")
    library.add(cells[0])
    return cells[0]


def mos_cell(library, mos):
    """Return the one-finger device cell of a MOS in a gdstk library, exporting it if it is not cached."""
    pcell, params = mos_request(mos)
    key = device_key(pcell, params)
    paths = export([(pcell, params)])
    return load(library, key, paths[key])


def cap_cell(library, side_nm):
    """Return the cell of a square cap_cmim unit in a gdstk library, exporting it if it is not cached."""
    pcell, params = cap_request(side_nm)
    key = device_key(pcell, params)
    paths = export([(pcell, params)])
    return load(library, key, paths[key])

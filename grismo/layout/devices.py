"""Device cache"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "devices"
EXPORT_SCRIPT = Path(__file__).with_name("pcell_export.py")
KIT = "ihp-sg13g2"

# SG13_dev sources in the kit's KLayout set-up, the PCells and the cni API that they draw with
LIBRARY_SOURCES = ("python/sg13g2_pycell_lib", "python/pycell4klayout-api/source/python")

# Reason for a device never exported, which is not printed
NOT_EXPORTED = "is not exported"

# PCell of each kit model
PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "cap_cmim": "cmim",
}


def um(nm):
    """Return a length in nm as a PCell parameter string in um."""
    return f"{nm / 1000:g}u"


def device_key(pcell, params, kit=KIT):
    """Return the cache name of one device: PCell name and a hash of its parameters.

    The hash also takes in the export script, the KLayout version and the digest of the kit's PCell
    library, so that a change to any of them exports every device again.
    """
    text = json.dumps([pcell, sorted(params.items()), EXPORT_SCRIPT.read_text(), klayout_version(),
                       library_digest(kit)])
    return f"{pcell}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


@lru_cache(maxsize=None)
def klayout_version():
    """Return the version line of the klayout program, asked once a process."""
    program = shutil.which("klayout")
    if program is None:
        raise RuntimeError("devices: the klayout program is not on PATH")
    result = subprocess.run([program, "-v"], capture_output=True, text=True, timeout=60)
    version = result.stdout.strip()
    if result.returncode != 0 or not version.startswith("KLayout "):
        raise RuntimeError(f"devices: {program} -v gave no version (exit {result.returncode})\n"
                           f"{result.stdout}{result.stderr}")
    return version


def kit_setup(kit=KIT):
    """Return the kit's KLayout set-up folder."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("devices: PDK_ROOT is not set, so the kit's KLayout set-up can't be found")
    setup = Path(pdk_root) / kit / "libs.tech" / "klayout"
    if not setup.is_dir():
        raise RuntimeError(f"devices: kit {kit!r} has no KLayout set-up at {setup}")
    return setup


def library_digest(kit=KIT):
    """Return the SHA-256 of the source files of the kit's SG13_dev PCell library."""
    return folder_digest(kit_setup(kit))


@lru_cache(maxsize=None)
def folder_digest(setup):
    """Return the SHA-256 of the relative names and contents of the library sources under a set-up folder.

    Python's byte-code caches are left out, because they change with the interpreter and not with the kit.
    """
    digest = hashlib.sha256()
    for name in LIBRARY_SOURCES:
        folder = setup / name
        if not folder.is_dir():
            raise RuntimeError(f"devices: the kit's PCell library has no folder {folder}")
        for path in sorted(folder.rglob("*")):
            if not path.is_file() or "__pycache__" in path.parts:
                continue
            digest.update(f"{path.relative_to(setup)}\n".encode())
            digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def shown(path):
    """Return a path relative to the project when it lies inside it, for messages."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def digest_path(path):
    """Return the digest file kept beside a device GDS."""
    return path.with_name(f"{path.name}.sha256")


def file_digest(path):
    """Return the SHA-256 of a file's bytes."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_digest(path):
    """Write the digest of a device GDS beside it, in the format of sha256sum."""
    target = digest_path(path)
    partial = target.with_name(f"{target.name}.partial")
    partial.write_text(f"{file_digest(path)}  {path.name}\n")
    os.replace(partial, target)


def fault(path):
    """Return why a cached device can't be used, or None when it matches its digest."""
    digest_file = digest_path(path)

    # Device file
    if not path.exists():
        return "is missing beside its digest" if digest_file.exists() else NOT_EXPORTED
    try:
        actual = file_digest(path)
    except OSError as error:
        return f"can't be read ({error.strerror})"

    # Digest file
    if not digest_file.exists():
        return "has no digest"
    try:
        text = digest_file.read_text()
    except (OSError, UnicodeDecodeError):
        return f"has a digest that can't be read ({shown(digest_file)})"
    match = re.fullmatch(r"([0-9a-f]{64})  (\S+)\n", text)
    if match is None or match.group(2) != path.name:
        return f"has a garbled digest ({shown(digest_file)})"
    if match.group(1) != actual:
        return "differs from its digest"
    return None


def read_device(path, key):
    """Return the one cell named key from a device GDS, with an error that names the file."""
    try:
        source = gdstk.read_gds(str(path))
    except OSError as error:
        raise RuntimeError(f"devices: gdstk can't read {shown(path)} ({error})") from error
    cells = [cell for cell in source.cells if cell.name == key]
    if len(cells) != 1:
        raise RuntimeError(f"devices: {shown(path)} does not hold one cell named {key}")
    return cells[0]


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
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit_setup(kit))
    env.setdefault("HOME", tempfile.gettempdir())
    return env


def export(requests, cache=CACHE, kit=KIT):
    """Write every missing or damaged device of the requests into the cache with one KLayout process.

    A device is used from the cache only when its file matches the digest beside it.
    requests: iterable of (pcell, params). Returns {key: path}.
    """
    env = klayout_env(kit)
    cache.mkdir(parents=True, exist_ok=True)

    # Check each distinct device against its digest
    paths = {}
    missing = []
    for pcell, params in requests:
        key = device_key(pcell, params, kit)
        path = cache / f"{key}.gds"
        if key in paths:
            continue
        paths[key] = path
        reason = fault(path)
        if reason is None:
            continue
        if reason != NOT_EXPORTED:
            print(f"devices: {shown(path)} {reason}; exporting it again")
        missing.append({"name": key, "pcell": pcell, "params": params, "path": str(path)})
    if not missing:
        return paths

    # Remove the old files first. A device that KLayout fails to write is then caught as missing.
    for entry in missing:
        path = Path(entry["path"])
        path.unlink(missing_ok=True)
        digest_path(path).unlink(missing_ok=True)

    # Export in one KLayout run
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
    if result.returncode != 0:
        raise RuntimeError(f"devices: KLayout export failed\n{result.stdout}\n{result.stderr}")

    # Read each fresh device and keep its digest
    for entry in missing:
        path = Path(entry["path"])
        if not path.exists():
            raise RuntimeError(f"devices: KLayout wrote no {shown(path)}\n{result.stdout}\n{result.stderr}")
        read_device(path, entry["name"])
        write_digest(path)
    return paths


def load(library, key, path):
    """Add a cached device cell to a gdstk library once and return it."""
    for cell in library.cells:
        if cell.name == key:
            return cell
    cell = read_device(path, key)
    library.add(cell)
    return cell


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

"""Device tables"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).with_name("tables")
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Locked corners and the two crossings: process, temperature, supply
CORNERS = {
    "tt": ("tt", 27, 3.3),
    "ss_hot": ("ss", 125, 3.0),
    "ff_cold": ("ff", -40, 3.6),
    "sf": ("sf", 27, 3.3),
    "fs": ("fs", 27, 3.3),
    "ss_cold": ("ss", -40, 3.0),
    "ff_hot": ("ff", 125, 3.0),
}

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = {"nmos": (0.45, 0.5, 0.8, 1.0, 2.0), "pmos": (0.4, 0.5, 0.8, 1.0, 2.0)}
SOURCE_BULK = (0.0, 0.6, 1.2)

# Swept device: the per-width figures hold for two fingers with a shared drain
WIDTH_UM = 10.0
FINGERS = 2
DRAIN_V = 1.0
GATE_V = (0.2, 2.4, 0.025)

COLUMNS = ("l_um", "vsb", "vgs", "id_square", "gm_id", "gds_id", "vdsat", "vth",
           "cgg_w", "cgs_w", "cgd_w", "cjd_w")
UNITS = ("um", "V", "V", "A", "1/V", "1/V", "V", "V", "fF/um", "fF/um", "fF/um", "fF/um")
QUANTITIES = ("ids", "gm", "gds", "vdss", "vth", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
"""


def table_path(device, corner, folder=FOLDER):
    """Return the path of one device table."""
    return Path(folder) / f"{device}_{corner}.csv"


def instance(index):
    """Return the name of the swept device of one length and source-bulk voltage."""
    return f"xm{index}"


def deck(device, corner):
    """Return the ngspice deck that sweeps one device type at one corner."""
    process, temp, _ = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    model = DEVICES[device]
    lines = [
        f"* {model} at {corner}",
        f".lib {KIT_MODELS}/models/cornerMOShv.lib mos_{process}",
        f".temp {temp}",
        f"Vd d 0 {sign * DRAIN_V}",
        "Vg g 0 0",
    ]
    saves = []
    index = 0
    for length in LENGTHS[device]:
        for vsb in SOURCE_BULK:
            name = instance(index)
            lines.append(f"Vb{index} b{index} 0 {-sign * vsb}")
            lines.append(f"{name} d g 0 b{index} {model} w={WIDTH_UM}u l={length}u ng={FINGERS}")
            saves += [f"@n.{name}.n{model}[{quantity}]" for quantity in QUANTITIES]
            index += 1
    return "\n".join(lines + sweep_control(saves, GATE_V, sign)) + "\n"


def sweep_control(saves, gate, sign, single_scale=False):
    """Return the control lines that sweep vg over gate (start, stop, step) and write the saves to sweep.txt.

    Without single_scale, wrdata repeats the sweep value before each saved column.
    """
    start, stop, step = gate
    return [
        ".control",
        *(["set wr_singlescale"] if single_scale else []),
        "save " + " ".join(saves),
        f"dc vg {sign * start} {sign * (stop + step / 2)} {sign * step}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]


def run_sweep(folder, text, name):
    """Run one deck in folder with the kit's models and return the columns of its sweep.txt."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT_MODELS / "osdi"))
    (folder / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    output = folder / "sweep.txt"
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"{name}: ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return np.loadtxt(output)


def simulate(device, corner):
    """Run one sweep in its own folder and return the rows of its table."""
    with tempfile.TemporaryDirectory(prefix=f"tables_{device}_{corner}_") as folder:
        data = run_sweep(folder, deck(device, corner), f"tables: {device} at {corner}")
    return rows(device, data)


def rows(device, data):
    """Turn the wrdata columns (sweep value and quantity, repeated) into table rows.

    The model's cgg, cgs and cgd are intrinsic, so the overlap capacitances are added to them.
    """
    sign = 1 if device == "nmos" else -1
    count = len(QUANTITIES)
    width = WIDTH_UM * 1e-6
    table = []
    index = 0
    for length in LENGTHS[device]:
        for vsb in SOURCE_BULK:
            block = data[:, 2 * count * index:2 * count * (index + 1)]
            values = {quantity: block[:, 2 * k + 1] for k, quantity in enumerate(QUANTITIES)}
            vgs = sign * block[:, 0]
            current = np.abs(values["ids"])
            for point in range(len(vgs)):
                if current[point] <= 0:
                    continue
                overlap = values["cgsol"][point] + values["cgdol"][point]
                table.append((
                    length, vsb, vgs[point],
                    current[point] / (WIDTH_UM / length),
                    abs(values["gm"][point]) / current[point],
                    abs(values["gds"][point]) / current[point],
                    abs(values["vdss"][point]),
                    abs(values["vth"][point]),
                    (values["cgg"][point] + overlap) / width * 1e9,
                    (values["cgs"][point] + values["cgsol"][point]) / width * 1e9,
                    (values["cgd"][point] + values["cgdol"][point]) / width * 1e9,
                    abs(values["cjd"][point]) / width * 1e9,
                ))
            index += 1
    return table


def write(device, corner, table, folder=FOLDER):
    """Write one table with its generated-file heading."""
    process, temp, _ = CORNERS[corner]
    path = table_path(device, corner, folder)
    heading = (f"# generated by make tables (grismo/sizing/tables.py): {DEVICES[device]}, "
               f"process {process}, {temp} C, W = {WIDTH_UM:g} um in {FINGERS} fingers, "
               f"abs(VDS) = {DRAIN_V:g} V; units " + " ".join(UNITS))
    with open(path, "w") as handle:
        handle.write(heading + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return path


def sweep(job):
    """Sweep one device type at one corner and write its table."""
    device, corner, folder = job
    path = write(device, corner, simulate(device, corner), folder)
    return f"tables: wrote {path.name}"


def cores(text):
    """Return a core count from the command line, or refuse one that is not a positive whole number."""
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole number of cores")
    return int(text)


def main(argv=None):
    """Sweep every device type at every corner, one ngspice thread a run."""
    parser = argparse.ArgumentParser(description="Sweep the kit's devices into the sizing's tables")
    parser.add_argument("folder", nargs="?", default=str(FOLDER), help="output folder (default: the tables')")
    parser.add_argument("-j", "--jobs", type=cores, default=os.cpu_count() or 1, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        print("tables: ngspice is not on PATH")
        return 1
    jobs = [(device, corner, folder) for device in DEVICES for corner in CORNERS]
    print(f"tables: {len(jobs)} sweeps on {args.jobs} cores")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for line in pool.map(sweep, jobs):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

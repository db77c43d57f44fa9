"""Mismatch constants"""

import math
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from grismo.sizing.tables import KIT_MODELS, run_sweep, sweep_control

FOLDER = Path(__file__).with_name("tables")
SUMMARY = FOLDER / "mismatch.csv"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# The plan's constants, in mV um, which are also the kit's delvto coefficients
PLAN_AVT = {"nmos": 7.0, "pmos": 4.5}

# Each device type gets its own seed. The kit draws its parameters in the same order for both types, so one
# seed would give both the same normalised draws and correlate the two constants.
SEEDS = {"nmos": 1, "pmos": 2}
SAMPLES = 120

# Measured device and bias, magnitudes
WIDTH_UM = 10.0
LENGTH_UM = 1.0
FINGERS = 2
DRAIN_V = 1.0
TEMPERATURE = 27

# Drain current per W/L square, in A. This is weak inversion, where the kit's beta and size mismatch add a few
# percent at most to the variance of the gate voltage difference.
DENSITY_A = 10e-9

# Gate sweep: start, stop and step in V. A linear interpolation of log ID over 1 mV steps is good to 0.1 uV.
GATE_V = (0.2, 1.0, 0.001)

COLUMNS = ("device", "w_um", "l_um", "samples", "seed", "sigma_dvgs_mv", "avt_mv_um", "avt_error_mv_um")
SAMPLE_COLUMNS = ("sample", "dvgs_mv")

def sample_path(device, folder=FOLDER):
    """Return the path of the per-pair file of one device type."""
    return Path(folder) / f"mismatch_{device}.csv"


def target_current():
    """Return the drain current at which the gate voltages are compared, in A."""
    return DENSITY_A * WIDTH_UM / LENGTH_UM


def saved(device, side, pair):
    """Return the ngspice name of the drain current of one device of one pair."""
    return f"@n.x{side}{pair}.n{DEVICES[device]}[ids]"


def deck(device, samples, seed):
    """Return the ngspice deck that sweeps every pair of one device type in one netlist.

    The kit draws delvto, factuo, w and l for each instance, so every pair in the netlist is an independent
    sample.
    """
    sign = 1 if device == "nmos" else -1
    model = DEVICES[device]
    lines = [
        f"* {model} threshold mismatch, {samples} pairs",
        f".lib {KIT_MODELS}/models/cornerMOShv.lib mos_tt_mismatch",
        f".option seed={seed}",
        f".temp {TEMPERATURE}",
        f"Vd d 0 {sign * DRAIN_V}",
        "Vg g 0 0",
    ]

    # Pairs, source and bulk at ground
    saves = []
    for pair in range(1, samples + 1):
        for side in ("a", "b"):
            lines.append(f"X{side}{pair} d g 0 0 {model} w={WIDTH_UM:g}u l={LENGTH_UM:g}u ng={FINGERS}")
            saves.append(saved(device, side, pair))

    # Sweep and write the currents
    return "\n".join(lines + sweep_control(saves, GATE_V, sign, single_scale=True)) + "\n"


def simulate(device, samples, seed, folder):
    """Run the deck in folder and return the gate voltage magnitudes and drain current magnitudes.

    The currents have one column per device, in the order a1, b1, a2, b2 and so on.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = run_sweep(folder, deck(device, samples, seed), f"mismatch: {DEVICES[device]}")
    return np.abs(data[:, 0]), np.abs(data[:, 1:])


def report(text):
    """Print one progress line.

    The line goes out in a single write, because print writes the text and the newline apart when Python runs
    unbuffered, and the two runs then mix their lines.
    """
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def crossing(gate, current, target):
    """Return the gate voltage at which one device carries the target current, from log ID."""
    if not np.all(np.diff(current) > 0) or not current[0] < target < current[-1]:
        raise RuntimeError(f"mismatch: the sweep from {gate[0]:g} to {gate[-1]:g} V does not cross "
                           f"{target:g} A once")
    return np.interp(math.log(target), np.log(current), gate)


def measure(device, samples=SAMPLES, seed=1, folder=None):
    """Return the gate voltage difference of each pair of one device type at equal drain current, in mV.

    The deck runs in folder, which keeps its deck and output. Without one it runs in a temporary folder.
    """
    report(f"mismatch: {DEVICES[device]}, {samples} pairs, seed {seed}")
    if folder is None:
        with tempfile.TemporaryDirectory(prefix=f"mismatch_{device}_") as temporary:
            gate, currents = simulate(device, samples, seed, temporary)
    else:
        gate, currents = simulate(device, samples, seed, folder)

    # Gate voltage of every device
    target = target_current()
    vgs = np.array([crossing(gate, currents[:, column], target) for column in range(currents.shape[1])])

    # Show that each instance draws its own threshold
    first, second = vgs[0::2], vgs[1::2]
    slope = np.gradient(np.log(currents[:, 0]), gate)
    report(f"mismatch: {DEVICES[device]}, VGS {1e3 * vgs.mean():.1f} mV at {1e9 * target:g} nA, "
           f"gm/ID {np.interp(vgs[0], gate, slope):.1f} 1/V, sigma of one VGS {1e3 * vgs.std(ddof=1):.3f} mV, "
           f"correlation of the two sides {np.corrcoef(first, second)[0, 1]:+.3f}")
    return 1e3 * (first - second)


def constant(dvgs):
    """Return the sample sigma of the differences, A_VT and its sampling error, in mV and mV um."""
    sigma = float(np.std(dvgs, ddof=1))
    avt = sigma * math.sqrt(WIDTH_UM * LENGTH_UM) / math.sqrt(2)
    return sigma, avt, avt / math.sqrt(2 * (len(dvgs) - 1))


def heading(text):
    """Return the generated-file line of one table; text names the devices, seeds and pair counts."""
    return (f"# generated by make tables (grismo/sizing/mismatch.py): {text}, tt at {TEMPERATURE} C, "
            f"W = {WIDTH_UM:g} um, L = {LENGTH_UM:g} um, {FINGERS} fingers, abs(VDS) = {DRAIN_V:g} V, "
            f"ID = {1e9 * DENSITY_A:g} nA per W/L, source on bulk")


def write_samples(device, seed, dvgs, folder=FOLDER):
    """Write the per-pair differences of one device type."""
    path = sample_path(device, folder)
    with open(path, "w") as handle:
        handle.write(heading(f"{DEVICES[device]}, seed {seed}, {len(dvgs)} pairs") + "\n")
        handle.write(",".join(SAMPLE_COLUMNS) + "\n")
        for index, value in enumerate(dvgs, start=1):
            handle.write(f"{index},{value:.6f}\n")
    return path


def write_summary(results, folder=FOLDER):
    """Write the constant of every device type; results maps a device type to (seed, differences)."""
    path = Path(folder) / SUMMARY.name
    text = " and ".join(f"{DEVICES[device]} seed {seed} with {len(dvgs)} pairs"
                        for device, (seed, dvgs) in results.items())
    with open(path, "w") as handle:
        handle.write(heading(text) + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        for device, (seed, dvgs) in results.items():
            sigma, avt, error = constant(dvgs)
            handle.write(f"{DEVICES[device]},{WIDTH_UM:g},{LENGTH_UM:g},{len(dvgs)},{seed},"
                         f"{sigma:.4f},{avt:.4f},{error:.4f}\n")
    return path


def read_constants(path=None):
    """Return {"nmos": (avt, error), "pmos": (avt, error)} in mV um from the summary table.

    A_VT must be a positive finite number and its sampling error a finite one of at least zero.
    """
    path = Path(path) if path is not None else SUMMARY
    if not path.exists():
        raise ValueError(f"{path} does not exist. Run python -m grismo.sizing.mismatch to write it.")

    # Rows below the header, each with its line number in the file
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0][1].split(",")) != COLUMNS:
        raise ValueError(f"{path} does not have the header {','.join(COLUMNS)}")
    names = {model: device for device, model in DEVICES.items()}
    constants = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS) or fields[0] not in names:
            raise ValueError(f"{path} has a line that cannot be read: line {number}, {line!r}")
        try:
            row = dict(zip(COLUMNS[1:], (float(field) for field in fields[1:])))
        except ValueError:
            raise ValueError(f"{path} has a line that cannot be read: line {number}, {line!r}") from None
        avt, error = row["avt_mv_um"], row["avt_error_mv_um"]
        if not (math.isfinite(avt) and avt > 0):
            raise ValueError(f"{path} line {number}: avt_mv_um of {fields[0]} is {avt:g}, not a positive finite "
                             f"A_VT in mV um")
        if not (math.isfinite(error) and error >= 0):
            raise ValueError(f"{path} line {number}: avt_error_mv_um of {fields[0]} is {error:g}, not a finite "
                             f"sampling error of at least 0 mV um")
        constants[names[fields[0]]] = (avt, error)

    # Both device types
    for device, model in DEVICES.items():
        if device not in constants:
            raise ValueError(f"{path} has no row for {model}")
    return constants


# Kit's mismatch library

# sg13g2_moshv_mod_mismatch.lib draws each instance's delvto and factuo with agauss(nominal, constant /
# sqrt(m l w 1e12), 1), and its w and l with agauss(w, dw_mm, 1) and agauss(l, dl_mm, 1), whatever m and ng.
# ngspice's agauss divides the deviation by its third argument, so each constant is one sigma.
KIT_LIBRARY = KIT_MODELS / "models" / "sg13g2_moshv_mismatch.lib"
KIT_TERMS = {"threshold": "delvto_mm", "current_factor": "factuo_mm", "width": "dw_mm", "length": "dl_mm"}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)$", re.IGNORECASE)


@dataclass(frozen=True)
class KitConstants:
    """One sigma of each mismatch term of one device type, as the kit draws it for one instance.

    threshold is in V um and current_factor in um, each over sqrt(W L) with W and L in um; width and
    length are the absolute offsets of W and L, in m.
    """

    threshold: float
    current_factor: float
    width: float
    length: float


@dataclass(frozen=True)
class KitMismatch:
    """The kit's mismatch constants of both device types and the file that they were read from."""

    path: Path
    nmos: KitConstants
    pmos: KitConstants

    def device(self, kind):
        """Return the constants of "nmos" or "pmos"."""
        if kind not in DEVICES:
            raise ValueError(f"mismatch: {kind!r} is not nmos or pmos")
        return getattr(self, kind)

    def text(self):
        """Return the constants as the sizing report prints them, NMOS then PMOS."""
        nmos, pmos = self.nmos, self.pmos
        return (f"delvto {nmos.threshold * 1e3:g} and {pmos.threshold * 1e3:g} mV um, "
                f"factuo {nmos.current_factor * 1e2:g} and {pmos.current_factor * 1e2:g} % um, "
                f"dW {nmos.width * 1e9:g} and {pmos.width * 1e9:g} nm, "
                f"dL {nmos.length * 1e9:g} and {pmos.length * 1e9:g} nm, drawn once an instance ({self.path.name})")


def kit_parameter(kind, term):
    """Return the name of one parameter of the kit's library, such as sg13g2_hv_nmos_delvto_mm."""
    return f"sg13g2_hv_{kind}_{KIT_TERMS[term]}"


def read_kit_constants(path=None):
    """Return the KitMismatch of the kit's library; fail, naming the file, on a missing or garbled parameter."""
    return _read_kit(str(KIT_LIBRARY if path is None else path))


@lru_cache(maxsize=None)
def _read_kit(name):
    path = Path(name)
    if not path.is_file():
        raise ValueError(f"mismatch: the kit's mismatch library {path} does not exist (check PDK_ROOT)")
    wanted = {kit_parameter(kind, term) for kind in DEVICES for term in KIT_TERMS}

    # Parameters of both device types, each set once to a positive number
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("*") or not any(re.search(rf"\b{name}\b", text, re.IGNORECASE) for name in wanted):
            continue
        match = PARAMETER.match(text)
        name = match.group(1).lower() if match else None
        if name not in wanted:
            raise ValueError(f"mismatch: {path} line {number} cannot be read: {text!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"mismatch: {path} line {number} gives {name} the value {match.group(2)!r}, "
                             "not a positive number")
        if name in values:
            raise ValueError(f"mismatch: {path} line {number} sets {name} a second time")
        values[name] = value

    # All eight
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ValueError(f"mismatch: {path} has no .param {', '.join(missing)}")
    constants = {kind: KitConstants(**{term: values[kit_parameter(kind, term)] for term in KIT_TERMS})
                 for kind in DEVICES}
    return KitMismatch(path=path, **constants)


def run(device):
    """Measure one device type with its seed and return the differences."""
    return measure(device, SAMPLES, SEEDS[device])


def main(argv=None):
    """Measure both device types in parallel, one ngspice thread each, and write the tables."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        print("mismatch: ngspice is not on PATH")
        return 1

    # Both runs at once
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=len(DEVICES)) as pool:
        differences = dict(zip(DEVICES, pool.map(run, DEVICES)))

    # Tables and result
    results = {device: (SEEDS[device], dvgs) for device, dvgs in differences.items()}
    for device, (seed, dvgs) in results.items():
        print(f"mismatch: wrote {write_samples(device, seed, dvgs, folder).name}")
        sigma, avt, error = constant(dvgs)
        print(f"mismatch: {DEVICES[device]}, sigma(dVGS) {sigma:.3f} mV, A_VT {avt:.3f} +/- {error:.3f} mV um, "
              f"plan {PLAN_AVT[device]:g} mV um")
    print(f"mismatch: wrote {write_summary(results, folder).name}")
    print(f"mismatch: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

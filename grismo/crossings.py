"""Crossing runs"""

import argparse
import csv
import math
import os
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "primitives.limits.toml"
OUT = Path("build") / "crossings"

# Locked rows that the crossings judge, each on the absolute value of its figure
ROWS = ("pair_offset", "mirror_error", "array_spread", "cap_ratio")

# Cells of each bench, in the order that its deck prints them
CELLS = {
    "pair": ("diffpair_n_s", "diffpair_n_m", "diffpair_n_l"),
    "mirror": ("mirror_n_s", "mirror_n_m", "mirror_n_l"),
    "array": ("mosarray_p_s", "mosarray_p_m", "mosarray_p_l"),
    "cap": ("capmim_s", "capmim_m", "capmim_l"),
}

# Cores of one signoff sim run, whatever the machine has
CORES = 4

# Time-out of one crossing, in s
TIMEOUT = 3600


class CrossingError(Exception):
    """A run that failed, or an output that can't be read."""


@dataclass(frozen=True)
class Crossing:
    """One crossing: a locked or added corner, moved in temperature and supply where --at says."""

    name: str
    about: str
    config: str
    corner: str
    at: tuple
    benches: tuple


# The passives of a locked corner go with its process, and --at can't set them, so the two crossings with
# the passives opposite to the transistors use the corners that signoff/crossings.toml adds
CROSSINGS = (
    Crossing("ss_cold", "ss, -40 C, 3.0 V, worst-case passives", "signoff/primitives.toml", "ss_hot",
             ("temp=-40",), ("pair", "mirror", "array", "cap")),
    Crossing("ff_hot", "ff, 125 C, 3.0 V, best-case passives", "signoff/primitives.toml", "ff_cold",
             ("temp=125", "vdd=3.0"), ("pair", "mirror", "array", "cap")),
    Crossing("ss_hot_bcs", "ss, 125 C, 3.0 V, best-case passives", "signoff/crossings.toml", "ss_hot_bcs",
             (), ("cap",)),
    Crossing("ff_cold_wcs", "ff, -40 C, 3.6 V, worst-case passives", "signoff/crossings.toml", "ff_cold_wcs",
             (), ("cap",)),
)


@dataclass(frozen=True)
class Row:
    """A locked row: its bench, the quantity that the bench prints, its limit and unit."""

    name: str
    bench: str
    quantity: str
    limit: float
    unit: str


@dataclass(frozen=True)
class Figure:
    """One cell's figure of one row at one crossing."""

    crossing: str
    row: Row
    cell: str
    value: float

    @property
    def passed(self):
        return math.isfinite(self.value) and abs(self.value) <= self.row.limit


def read_rows(path=ROOT / LIMITS, names=ROWS):
    """Return the named rows of a limits file, in the order of names."""
    path = Path(path)
    try:
        entries = {entry.get("name"): entry for entry in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, ValueError) as problem:
        raise CrossingError(f"{path} can't be read: {problem}") from None
    rows = []
    for name in names:
        entry = entries.get(name)
        if entry is None or "max" not in entry or "." not in entry.get("figure", ""):
            raise CrossingError(f"{path} has no row {name} with a figure and a max")
        bench, quantity = entry["figure"].split(".", 1)
        rows.append(Row(name, bench, quantity, float(entry["max"]), entry.get("unit", "")))
    return rows


def command(crossing, signoff="signoff", cores=CORES):
    """Return the signoff sim command of a crossing, without its mismatch samples."""
    words = [signoff, "sim", crossing.config, *crossing.benches, "-j", str(cores), "--samples", "0",
             "--corner", crossing.corner]
    for setting in crossing.at:
        words += ["--at", setting]
    return words + ["--out", str(OUT / crossing.name)]


def read_figures(path, crossing, rows):
    """Return the figures of the rows whose bench ran at this crossing, from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{crossing.name}: signoff wrote no {path}")
    try:
        with path.open(newline="") as stream:
            lines = list(csv.DictReader(stream))
    except (OSError, csv.Error) as problem:
        raise CrossingError(f"{crossing.name}: {path} can't be read: {problem}") from None

    figures = []
    for row in rows:
        if row.bench not in crossing.benches:
            continue
        found = [line for line in lines if line.get("row") == row.name]
        cells = CELLS[row.bench]
        if len(found) != len(cells):
            raise CrossingError(f"{crossing.name}: {path} holds {len(found)} values of {row.name}, "
                                f"not one for each of {len(cells)} cells")
        for cell, line in zip(cells, found):
            figures.append(Figure(crossing.name, row, cell, parse_value(line, row, crossing, path)))
    return figures


def settings(words):
    """Return {name: value} of settings written as NAME=NUMBER."""
    found = {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            return None
    return found


def parse_value(line, row, crossing, path):
    """Return the value of one line of values.csv, which must be at this crossing, on the extracted netlist."""
    where, value, netlist = line.get("where") or "", line.get("value"), line.get("netlist")

    # Check the corner and every --at setting that signoff names in the line's place
    corner, *words = where.split() or [""]
    if corner != crossing.corner or settings(words) != settings(crossing.at):
        raise CrossingError(f"{crossing.name}: {path} gives {row.name} at {where!r}, not at "
                            f"{' '.join((crossing.corner, *crossing.at))}")
    if netlist != "layout":
        raise CrossingError(f"{crossing.name}: {path} gives {row.name} on the {netlist} netlist, not the extracted one")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CrossingError(f"{crossing.name}: {path} gives {row.name} as {value!r}, which is no number") from None
    if not math.isfinite(number):
        raise CrossingError(f"{crossing.name}: {path} gives {row.name} as {value!r}")
    return number


def worst(figures):
    """Return the figure of the greatest absolute value."""
    return max(figures, key=lambda figure: abs(figure.value))


def run_crossing(crossing, rows, signoff="signoff", root=ROOT, timeout=TIMEOUT, cores=CORES):
    """Run one crossing, keep signoff's output in its log, and return its figures."""
    words = command(crossing, signoff, cores)
    log = Path(root) / OUT / f"{crossing.name}.log"
    values = Path(root) / OUT / crossing.name / "spec" / "values.csv"
    log.parent.mkdir(parents=True, exist_ok=True)

    # Remove the last run's figures, which a run that stops before signoff empties its folder would leave
    values.unlink(missing_ok=True)
    print(f"crossings: {crossing.name} ({crossing.about}): {' '.join(words)}", flush=True)
    start = time.monotonic()
    try:
        process = subprocess.Popen(words, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise CrossingError(f"{crossing.name}: there is no {signoff} to run") from None

    # Stop the whole session on a time-out, because signoff's ngspice runs outlive a killed signoff
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise CrossingError(f"{crossing.name}: signoff sim ran past {timeout} s") from None
    log.write_text(output)
    for line in output.splitlines():
        print(f"crossings:   {line}")
    print(f"crossings: {crossing.name} ran in {time.monotonic() - start:.0f} s, exit {process.returncode}", flush=True)

    figures = read_figures(values, crossing, rows)

    # Fail on a non-zero exit too, which signoff gives for any broken run of the benches
    if process.returncode != 0 and all(figure.passed for figure in figures):
        raise CrossingError(f"{crossing.name}: signoff sim exited with {process.returncode}; see {log}")
    return figures


def table(figures):
    """Return the closing table, one line a figure."""
    lines = [f"{'Crossing':<12} {'Cell':<13} {'Row':<13} {'Figure':>16} {'Limit':>8}  Verdict"]
    for figure in figures:
        unit = figure.row.unit
        lines.append(f"{figure.crossing:<12} {figure.cell:<13} {figure.row.name:<13} "
                     f"{f'{abs(figure.value):.6g} {unit}':>16} {f'{figure.row.limit:g} {unit}':>8}  "
                     + ("met" if figure.passed else "MISSED"))
    return "\n".join(lines)


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description="Run the shortest benches once at each crossing, outside CI")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command (default: signoff)")
    parser.add_argument("-j", "--jobs", type=int, default=CORES, help=f"cores of each run (default: {CORES})")
    args = parser.parse_args(argv)

    try:
        rows = read_rows(Path(root) / LIMITS)
    except CrossingError as problem:
        print(f"crossings: FAIL {problem}")
        return 1

    # Run every crossing, and go on past a failed one
    figures, failed = [], []
    for crossing in CROSSINGS:
        try:
            found = run_crossing(crossing, rows, args.signoff, root, cores=args.jobs)
        except CrossingError as problem:
            print(f"crossings: FAIL {problem}")
            failed.append(crossing.name)
            continue
        figures += found
        for row in rows:
            mine = [figure for figure in found if figure.row == row]
            if mine:
                top = worst(mine)
                print(f"crossings: {crossing.name} {row.name} worst {abs(top.value):.6g} {row.unit} "
                      f"in {top.cell}, limit {row.limit:g} {row.unit}")

    # Judge the figures
    print(table(figures))
    missed = [figure for figure in figures if not figure.passed]
    for figure in missed:
        print(f"crossings: FAIL {figure.crossing} {figure.cell} {figure.row.name} is {abs(figure.value):.6g} "
              f"{figure.row.unit}, over {figure.row.limit:g} {figure.row.unit}")
    print(f"crossings: {len(figures) - len(missed)} figures met, {len(missed)} missed, "
          f"{len(failed)} of {len(CROSSINGS)} crossings failed to run")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())

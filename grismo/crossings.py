"""Crossing runs"""

import argparse
import csv
import itertools
import math
import os
import resource
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "primitives.limits.toml"
DDGA_LIMITS = Path("signoff") / "ddga.limits.toml"
OUT = Path("build") / "crossings"

# Locked rows that the crossings judge, each on the absolute value of its figure
ROWS = ("pair_offset", "mirror_error", "array_spread", "cap_ratio")
DDGA_ROWS = ("cm_error",)

# Cells of each bench, in the order that its deck prints them
CELLS = {
    "pair": ("diffpair_n_s", "diffpair_n_m", "diffpair_n_l"),
    "mirror": ("mirror_n_s", "mirror_n_m", "mirror_n_l"),
    "array": ("mosarray_p_s", "mosarray_p_m", "mosarray_p_l"),
    "cap": ("capmim_s", "capmim_m", "capmim_l"),
}
DDGA_CELLS = {"cm": ("ddga",)}

# Words for the netlist that a block's figures must come from
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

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
    config: str
    corner: str
    at: tuple
    benches: tuple


@dataclass(frozen=True)
class Block:
    """A block's crossings: its locked rows, the cells of its benches, and the netlist that it is judged on."""

    name: str
    limits: Path
    rows: tuple
    cells: dict = field(hash=False)
    netlist: str
    folder: Path
    crossings: tuple
    note: str = ""


@dataclass(frozen=True)
class Conditions:
    """Process, temperature, supply and passives of a crossing, as its configuration and --at give them."""

    process: str
    temp: float
    vdd: float
    res: str
    cap: str

    def __str__(self):
        names = {"wcs": "worst-case passives", "bcs": "best-case passives", "typ": "typical passives"}
        passives = names.get(self.res) if self.res == self.cap else None
        return (f"{self.process}, {self.temp:g} C, {self.vdd:.1f} V, "
                + (passives or f"res {self.res}, cap {self.cap}"))


# The passives of a locked corner go with its process, and --at can't set them, so the two crossings with
# the passives opposite to the transistors use the corners that signoff/crossings.toml adds
PRIMITIVES = Block(
    "primitives", LIMITS, ROWS, CELLS, "layout", OUT, (
        Crossing("ss_cold", "signoff/primitives.toml", "ss_hot", ("temp=-40",), ("pair", "mirror", "array", "cap")),
        Crossing("ff_hot", "signoff/primitives.toml", "ff_cold", ("temp=125", "vdd=3.0"),
                 ("pair", "mirror", "array", "cap")),
        Crossing("ss_hot_bcs", "signoff/crossings.toml", "ss_hot_bcs", (), ("cap",)),
        Crossing("ff_cold_wcs", "signoff/crossings.toml", "ff_cold_wcs", (), ("cap",)),
    ))

# The DDGA's shortest bench, cm, at the same four crossings. Its layout is not drawn yet, so its figures
# come from the schematic, and signoff/ddga_crossings.toml adds the two corners with opposite passives.
DDGA = Block(
    "ddga", DDGA_LIMITS, DDGA_ROWS, DDGA_CELLS, "schematic", OUT / "ddga", (
        Crossing("ss_cold", "signoff/ddga.toml", "ss_hot", ("temp=-40",), ("cm",)),
        Crossing("ff_hot", "signoff/ddga.toml", "ff_cold", ("temp=125", "vdd=3.0"), ("cm",)),
        Crossing("ss_hot_bcs", "signoff/ddga_crossings.toml", "ss_hot_bcs", (), ("cm",)),
        Crossing("ff_cold_wcs", "signoff/ddga_crossings.toml", "ff_cold_wcs", (), ("cm",)),
    ),
    note="the DDGA has no layout yet, so its crossings run on its schematic")

BLOCKS = (PRIMITIVES, DDGA)

# Kept for the primitives' callers
CROSSINGS = PRIMITIVES.crossings


@dataclass(frozen=True)
class Row:
    """A locked row: its bench, the quantity that the bench prints, its limit and unit, and its points."""

    name: str
    bench: str
    quantity: str
    limit: float
    unit: str
    points: tuple = ("",)


@dataclass(frozen=True)
class Figure:
    """One cell's figure of one row at one crossing, and the netlist that it came from."""

    crossing: str
    row: Row
    cell: str
    value: float
    netlist: str = "layout"

    @property
    def passed(self):
        return math.isfinite(self.value) and abs(self.value) <= self.row.limit


def points(at, path, name):
    """Return the points of a row's at table, each as NAME=VALUE words, or one empty point."""
    if not isinstance(at, dict):
        raise CrossingError(f"{path} gives row {name} an at that is no table")
    choices = []
    for key in sorted(at):
        values = at[key] if isinstance(at[key], list) else [at[key]]
        if not values:
            raise CrossingError(f"{path} gives row {name} no value of {key}")
        choices.append([f"{key}={value}" for value in values])
    return tuple(" ".join(words) for words in itertools.product(*choices))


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
        rows.append(Row(name, bench, quantity, float(entry["max"]), entry.get("unit", ""),
                        points(entry.get("at", {}), path, name)))
    return rows


def read_corners(path, root=ROOT, seen=()):
    """Return {name: corner} of a configuration and of every file that it includes."""
    path = Path(root) / path
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    try:
        entries = tomllib.loads(path.read_text())
    except (OSError, ValueError) as problem:
        raise CrossingError(f"{path} can't be read: {problem}") from None

    # Take the corners of the included files first, and refuse a corner named twice
    included = entries.get("include", [])
    corners = {}
    for name in [included] if isinstance(included, str) else included:
        for corner in read_corners(name, root, (*seen, path)).values():
            if corner.get("name") in corners:
                raise CrossingError(f"{path} and its includes name the corner {corner.get('name')} twice")
            corners[corner.get("name")] = corner
    for corner in entries.get("corner", []):
        if corner.get("name") in corners:
            raise CrossingError(f"{path} and its includes name the corner {corner.get('name')} twice")
        corners[corner.get("name")] = corner
    return corners


def conditions(crossing, root=ROOT):
    """Return the process, temperature, supply and passives of a crossing, from its configuration and --at."""
    corner = read_corners(crossing.config, root).get(crossing.corner)
    if corner is None:
        raise CrossingError(f"{crossing.name}: {crossing.config} has no corner {crossing.corner}")
    moved = settings(crossing.at)
    try:
        return Conditions(corner["process"], float(moved.get("temp", corner["temp"])),
                          float(moved.get("vdd", corner["vdd"])), corner["res"], corner["cap"])
    except (KeyError, TypeError, ValueError) as problem:
        raise CrossingError(f"{crossing.name}: the corner {crossing.corner} of {crossing.config} "
                            f"lacks {problem}") from None


def command(crossing, signoff="signoff", cores=CORES, block=PRIMITIVES):
    """Return the signoff sim command of a crossing, without its mismatch samples."""
    words = [signoff, "sim", crossing.config, *crossing.benches, "-j", str(cores), "--samples", "0",
             "--corner", crossing.corner]
    for setting in crossing.at:
        words += ["--at", setting]
    if block.netlist == "schematic":
        words.append("--schematic")
    return words + ["--out", str(block.folder / crossing.name)]


def read_figures(path, crossing, rows, block=PRIMITIVES):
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
        places = [(cell, point) for cell in block.cells[row.bench] for point in row.points]
        if len(found) != len(places):
            raise CrossingError(f"{crossing.name}: {path} holds {len(found)} values of {row.name}, "
                                f"not one for each of {len(places)} cells and points")
        for (cell, point), line in zip(places, found):
            value = parse_value(line, row, crossing, path, point, block.netlist)
            figures.append(Figure(crossing.name, row, f"{cell} {point}".strip(), value, block.netlist))
    return figures


def settings(words):
    """Return {name: value} of settings written as NAME=VALUE, each value a number where it reads as one."""
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not name or not equals or not value or name in found:
            return None
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def parse_value(line, row, crossing, path, point="", netlist="layout"):
    """Return the value of one line of values.csv, which must be at this crossing and point, on this netlist."""
    where, value, given = line.get("where") or "", line.get("value"), line.get("netlist")

    # Check the corner, the row's point and every --at setting that signoff names in the line's place
    corner, *words = where.split() or [""]
    wanted = (*crossing.at, *point.split())
    found = settings(words)
    if corner != crossing.corner or found is None or found != settings(wanted):
        raise CrossingError(f"{crossing.name}: {path} gives {row.name} at {where!r}, not at "
                            f"{' '.join((crossing.corner, *wanted))}")
    if given != netlist:
        raise CrossingError(f"{crossing.name}: {path} gives {row.name} on the {given} netlist, "
                            f"not the {NETLISTS[netlist]} one")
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


def cpu_seconds():
    """Return the CPU time of every child process that has ended, in s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_crossing(crossing, rows, signoff="signoff", root=ROOT, timeout=TIMEOUT, cores=CORES, block=PRIMITIVES):
    """Run one crossing, keep signoff's output in its log, and return its figures."""
    words = command(crossing, signoff, cores, block)
    log = Path(root) / block.folder / f"{crossing.name}.log"
    values = Path(root) / block.folder / crossing.name / "spec" / "values.csv"
    log.parent.mkdir(parents=True, exist_ok=True)

    # Remove the last run's figures, which a run that stops before signoff empties its folder would leave
    values.unlink(missing_ok=True)
    print(f"crossings: {block.name} {crossing.name} ({conditions(crossing, root)}): {' '.join(words)}", flush=True)
    start, cpu = time.monotonic(), cpu_seconds()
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
    print(f"crossings: {block.name} {crossing.name} ran in {time.monotonic() - start:.0f} s, "
          f"{cpu_seconds() - cpu:.1f} CPU s, exit {process.returncode}", flush=True)

    figures = read_figures(values, crossing, rows, block)

    # Fail on a non-zero exit too, which signoff gives for any broken run of the benches
    if process.returncode != 0 and all(figure.passed for figure in figures):
        raise CrossingError(f"{crossing.name}: signoff sim exited with {process.returncode}; see {log}")
    return figures


def table(figures):
    """Return the closing table, one line a figure."""
    lines = [f"{'Crossing':<12} {'Cell':<13} {'Row':<13} {'Netlist':<10} {'Figure':>16} {'Limit':>8}  Verdict"]
    for figure in figures:
        unit = figure.row.unit
        lines.append(f"{figure.crossing:<12} {figure.cell:<13} {figure.row.name:<13} "
                     f"{NETLISTS.get(figure.netlist, figure.netlist):<10} "
                     f"{f'{abs(figure.value):.6g} {unit}':>16} {f'{figure.row.limit:g} {unit}':>8}  "
                     + ("met" if figure.passed else "MISSED"))
    return "\n".join(lines)


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description="Run the shortest benches once at each crossing, outside CI")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command (default: signoff)")
    parser.add_argument("-j", "--jobs", type=int, default=CORES, help=f"cores of each run (default: {CORES})")
    parser.add_argument("--block", action="append", choices=[block.name for block in BLOCKS],
                        help="run this block's crossings alone; give it again for another (default: every block)")
    args = parser.parse_args(argv)
    blocks = [block for block in BLOCKS if not args.block or block.name in args.block]

    # Read every block's locked rows before any run
    rows = {}
    for block in blocks:
        try:
            rows[block.name] = read_rows(Path(root) / block.limits, block.rows)
        except CrossingError as problem:
            print(f"crossings: FAIL {problem}")
            return 1

    # Run every crossing, and go on past a failed one
    figures, failed, count, cpu = [], [], 0, cpu_seconds()
    for block in blocks:
        if block.note:
            print(f"crossings: {block.note}")
        for crossing in block.crossings:
            count += 1
            try:
                found = run_crossing(crossing, rows[block.name], args.signoff, root, cores=args.jobs, block=block)
            except CrossingError as problem:
                print(f"crossings: FAIL {block.name} {problem}")
                failed.append(f"{block.name} {crossing.name}")
                continue
            figures += found
            for row in rows[block.name]:
                mine = [figure for figure in found if figure.row == row]
                if mine:
                    top = worst(mine)
                    print(f"crossings: {block.name} {crossing.name} {row.name} worst {abs(top.value):.6g} {row.unit} "
                          f"in {top.cell}, limit {row.limit:g} {row.unit}")

    # Judge the figures
    print(table(figures))
    missed = [figure for figure in figures if not figure.passed]
    for figure in missed:
        print(f"crossings: FAIL {figure.crossing} {figure.cell} {figure.row.name} is {abs(figure.value):.6g} "
              f"{figure.row.unit}, over {figure.row.limit:g} {figure.row.unit}")
    print(f"crossings: {len(figures) - len(missed)} figures met, {len(missed)} missed, "
          f"{len(failed)} of {count} crossings failed to run, {cpu_seconds() - cpu:.1f} CPU s in all")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())

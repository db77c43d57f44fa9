"""Mismatch variance by device group"""

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = "signoff/ddga.toml"
FOLDER = ROOT / "build" / "mc" / "split"
CELLS = ("ddga", "fcs_a")
CORNER = "tt"
SAMPLES = 200
SEED = 1

# A seed owns 10,000 sample numbers, and signoff takes the seed modulo 100,000
MOST_SAMPLES = 10_000
MOST_SEED = 99_999

# The all-off copy counts as zero spread under this fraction of the spread it is compared with.
# ngspice leaves about 1e-13 mV of solver noise on the offset bench with no mismatch at all.
ZERO_SPREAD = 1e-6

HEADER = "* {cell}: written by grismo.ddga.variance from {source}, mismatch on in {copy}; do not edit"


class VarianceError(RuntimeError):
    """A split that can't be written, run or read."""


@dataclass(frozen=True)
class Group:
    """Devices whose mismatch is drawn together in one copy: each name alone or followed by a unit number."""
    key: str
    title: str
    names: tuple

    def holds(self, instance):
        return any(re.fullmatch(re.escape(name) + r"\d*", instance, re.I) for name in self.names)


GROUPS = (
    Group("nmos_mirror", "NMOS diode and tail", ("XNDIODE", "XNTAIL")),
    Group("flip", "Flip branch and its cascode", ("XNFLIP", "XNCASCODE")),
    Group("pmos_mirror", "PMOS mirror", ("XPDIODE", "XPTAIL", "XPTRIM")),
    Group("steering", "Steering pair and its cascode", ("XSTEERTAIL", "XSTEERDUMP", "XPCASCODE")),
    Group("pairs", "FCS pairs", ("XM",)),
    Group("sense", "Sense amplifier's inputs, loads and tails",
          ("XSENSEZP", "XSENSEVCMP", "XSENSEZN", "XSENSEVCMN", "XCOPY",
           "XLOADSUM", "XLOADCMFB", "XLOADCMREF", "XTBIAS", "XTAILP", "XTAILN", "XTAILC")),
)

# Copies beside the groups: every device's mismatch on, and none
WHOLE = "whole"
NONE = "none"


PRINTING = threading.Lock()


def progress(text):
    with PRINTING:
        print(f"mc-split: {text}", flush=True)


# Netlist reading

def statements(text):
    """Return (line numbers, joined text) of each statement, continuation lines joined to their first."""
    found = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0] + [number], found[-1][1] + " " + line[1:])
        else:
            found.append(([number], line))
    return found


def devices(text, source="netlist"):
    """Return [(subcircuit, instance, line number)] of every device, each line that calls no subcircuit of the file.

    A device with its name twice in one subcircuit, an element outside a subcircuit or an unclosed
    subcircuit fails.
    """
    parsed = statements(text)
    defined = {words[1].lower() for _, line in parsed if len(words := line.split()) > 1 and words[0].lower() == ".subckt"}
    found, subcircuit, seen = [], None, set()
    for numbers, line in parsed:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuit is not None:
                raise VarianceError(f"{source}, line {numbers[0] + 1}: .subckt inside {subcircuit}")
            subcircuit = words[1] if len(words) > 1 else ""
            continue
        if keyword == ".ends":
            subcircuit = None
            continue
        if keyword.startswith("."):
            continue
        if subcircuit is None:
            raise VarianceError(f"{source}, line {numbers[0] + 1}: {words[0]} lies outside any subcircuit")

        # Take the cell name of a call, the last word before the parameters
        if keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise VarianceError(f"{source}, line {numbers[0] + 1}: {words[0]} names no cell")
            if nodes[-1].lower() in defined:
                continue
        if (subcircuit.lower(), keyword) in seen:
            raise VarianceError(f"{source}, line {numbers[0] + 1}: {words[0]} is written twice in {subcircuit}")
        seen.add((subcircuit.lower(), keyword))
        found.append((subcircuit, words[0], numbers))
    if subcircuit is not None:
        raise VarianceError(f"{source}: subcircuit {subcircuit} has no .ends")
    return found


def coverage(text, groups=GROUPS, source="netlist"):
    """Return {group key: [instances]} of a netlist, or fail on a device in no group or in two."""
    found = {group.key: [] for group in groups}
    faults = []
    for subcircuit, instance, numbers in devices(text, source):
        holders = [group.key for group in groups if group.holds(instance)]
        if len(holders) != 1:
            where = f"{instance} of {subcircuit} (line {numbers[0] + 1})"
            faults.append(f"{where} is in no group" if not holders else f"{where} is in {len(holders)} groups: "
                          + ", ".join(holders))
        for key in holders:
            found[key].append(f"{subcircuit}/{instance}")
    if faults:
        raise VarianceError(f"{source}: " + "; ".join(faults))
    return found


# Copies

def copy_text(text, on, groups=GROUPS, source="netlist", cell="netlist", copy=""):
    """Return the netlist with mm_ok=0 on every device outside the groups in `on`, under a header line.

    `on` holds group keys. A device that already sets mm_ok fails, since the copy would hide it.
    """
    coverage(text, groups, source)
    known = {group.key for group in groups}
    if unknown := set(on) - known:
        raise VarianceError(f"no group {', '.join(sorted(unknown))}; the groups are {', '.join(sorted(known))}")
    lines = text.splitlines()
    for subcircuit, instance, numbers in devices(text, source):
        if any(group.key in on and group.holds(instance) for group in groups):
            continue
        if any(re.search(r"\bmm_ok\s*=", lines[number], re.I) for number in numbers):
            raise VarianceError(f"{source}: {instance} of {subcircuit} sets mm_ok already")
        lines[numbers[-1]] += " mm_ok=0"
    return "\n".join([HEADER.format(cell=cell, source=source, copy=copy), *lines]) + "\n"


def copies(groups=GROUPS):
    """Return {copy name: group keys with mismatch on}: one a group, the whole and none."""
    return {**{group.key: {group.key} for group in groups}, WHOLE: {group.key for group in groups}, NONE: set()}


def write_copies(folder, names, netlists=ROOT / "cells", groups=GROUPS):
    """Write netlists/NAME/CELL.spice for each copy name, and return {name: folder}."""
    made = copies(groups)
    if unknown := [name for name in names if name not in made]:
        raise VarianceError(f"no copy {', '.join(unknown)}; the copies are {', '.join(made)}")
    folders = {}
    for name in names:
        target = Path(folder) / "netlists" / name
        target.mkdir(parents=True, exist_ok=True)
        for cell in CELLS:
            source = Path(netlists) / f"{cell}.spice"
            try:
                text = source.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise VarianceError(f"{source} can't be read: {error}") from None
            shown = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
            (target / f"{cell}.spice").write_text(copy_text(text, made[name], groups, str(shown), cell, name))
        folders[name] = target
    return folders


# Rows of the configuration

@dataclass(frozen=True)
class Row:
    """A mismatch row: its bench, the cell that the bench holds, its unit and the IBs it is judged at."""
    name: str
    bench: str
    cell: str
    unit: str
    ibs: tuple


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VarianceError(f"{path} can't be read: {error}") from None


def mismatch_rows(configuration=ROOT / CONFIGURATION):
    """Return the rows with samples of the configuration and of the file it includes, in their order."""
    configuration = Path(configuration)
    data = read_toml(configuration)
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = list(read_toml(configuration.parents[1] / data["include"]).get("spec", [])) + specs
    benches = {entry.get("name"): entry.get("cell") for entry in data.get("bench", [])}
    rows = []
    for spec in specs:
        if not spec.get("samples"):
            continue
        name = spec.get("name", "")
        bench = str(spec.get("figure", "")).split(".")[0]
        if spec.get("statistic") != "3sigma":
            raise VarianceError(f"row {name}: statistic {spec.get('statistic')!r}, where the split reads 3sigma")
        if bench not in benches or benches[bench] not in CELLS:
            raise VarianceError(f"row {name}: bench {bench!r} is not a bench of a cell among {', '.join(CELLS)}")
        at = dict(spec.get("at", {}))
        if set(at) - {"ib"}:
            raise VarianceError(f"row {name}: conditions {', '.join(sorted(at))}, where the split sets ib alone")
        ibs = at.get("ib", ())
        rows.append(Row(name, bench, benches[bench], spec.get("unit", ""), tuple([ibs] if isinstance(ibs, str) else ibs)))
    if not rows:
        raise VarianceError(f"{configuration} holds no row with samples")
    return rows


# Reading signoff's figures

WHERE = re.compile(r"(?P<corner>[\w-]+)(?P<at>(?: [\w.]+=\S+)*), 3sigma of (?P<samples>\d+) samples")


def read_values(path):
    """Return [(row, {condition: value}, samples, value)] of the sampled lines of a values.csv.

    Lines without samples are left out. A missing file, another header, a short line, a value that
    is not a finite number or a sampled line in another form fails.
    """
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise VarianceError(f"{path} can't be read: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise VarianceError(f"{path}: the header is not row,where,value,unit,netlist")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise VarianceError(f"{path}, line {number}: {len(line)} fields, not 5")
        row, where, value = line[:3]
        try:
            figure = float(value)
        except ValueError:
            raise VarianceError(f"{path}, line {number}: value {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise VarianceError(f"{path}, line {number}: value {value!r} is not finite")
        if "sigma" not in where:
            continue
        match = WHERE.fullmatch(where)
        if not match:
            raise VarianceError(f"{path}, line {number}: {where!r} is not 'CORNER [NAME=VALUE ...], 3sigma of N samples'")
        at = dict(word.split("=", 1) for word in match["at"].split())
        found.append((row, {"corner": match["corner"], **at}, int(match["samples"]), figure))
    return found


def spread(values, row, samples, ib=None, path="values.csv"):
    """Return (mean, sigma) of a row at tt and this IB from its two lines, mean - 3 sigma and mean + 3 sigma."""
    wanted = {"corner": CORNER, **({"ib": ib} if ib else {})}
    pair = sorted(value for name, at, count, value in values if name == row and at == wanted and count == samples)
    if len(pair) != 2:
        shown = ", ".join(f"{key}={value}" for key, value in wanted.items())
        raise VarianceError(f"{path}: {len(pair)} lines of {row} at {shown} with {samples} samples, not 2")
    low, high = pair
    return (low + high) / 2, (high - low) / 6


def figures(values, row, samples, path="values.csv"):
    """Return {ib: greatest magnitude of the row's two lines} at every IB of the row in a values.csv."""
    found = {}
    for name, at, count, value in values:
        if name == row and count == samples and at.get("corner") == CORNER and "ib" in at:
            found[at["ib"]] = max(found.get(at["ib"], 0.0), abs(value))
    if not found:
        raise VarianceError(f"{path}: no sampled line of {row} at any IB")
    return found


def worst_ib(found):
    """Return the IB of the greatest figure; the first of equal ones in the row's order."""
    return max(found, key=lambda ib: found[ib])


def shares(variances, whole):
    """Return {group: share of the whole's variance}."""
    if not whole > 0:
        raise VarianceError(f"the whole's variance is {whole}, so no share can be given")
    return {group: variance / whole for group, variance in variances.items()}


# Runs

@dataclass(frozen=True)
class Run:
    """One signoff call: a copy on one bench, at one IB or at each of the row's."""
    copy: str
    bench: str
    ib: str = None

    def folder(self, folder):
        return Path(folder) / "runs" / f"{self.bench}_{self.ib or 'all'}" / self.copy


def command(run, netlists, samples, seed, signoff="signoff", folder=FOLDER):
    line = [signoff, "sim", CONFIGURATION, run.bench, "--schematic", "--corner", CORNER, "-j", "1",
            "--samples", str(samples), "--seed", str(seed), "-D", f"netlists={netlists}", "--out", str(run.folder(folder))]
    return line + (["--at", f"ib={run.ib}"] if run.ib else [])


def simulate(run, netlists, samples, seed, signoff, folder):
    """Run one signoff call; return (its values.csv, its printed lines). A missing tool or report fails."""
    line = command(run, netlists, samples, seed, signoff, folder)
    progress(f"{run.copy} on {run.bench}{' at ib=' + run.ib if run.ib else ''}: started")
    try:
        result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise VarianceError(f"{signoff} is not on PATH") from None
    out = run.folder(folder)
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{run.copy}.txt").write_text(" ".join(line) + "\n" + result.stdout + result.stderr)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise VarianceError(f"{run.copy} on {run.bench}: signoff left no {values} (exit {result.returncode}); "
                            f"see {out.parent / (run.copy + '.txt')}")
    progress(f"{run.copy} on {run.bench}{' at ib=' + run.ib if run.ib else ''}: done")
    return read_values(values), result.stdout.splitlines(), values


def row_spread(outcome, row, samples, ib, copy):
    """Return (mean, sigma) of a row in one run's outcome.

    In the copy without mismatch, signoff's refusal of samples that all gave the same is zero spread.
    """
    values, printed, path = outcome
    try:
        return spread(values, row.name, samples, ib, path)
    except VarianceError as error:
        said = [line for line in printed if line.startswith(f"row {row.name},")]
        if copy == NONE and any("gave the same" in line for line in said):
            return None, 0.0
        raise VarianceError(f"{error}; signoff printed: {said[0] if said else 'no line of the row'}") from None


def in_cell(copy, cell, netlists, groups=GROUPS):
    """Whether the copy draws mismatch on a device of the cell's netlist; the copy without mismatch always runs."""
    if copy == NONE:
        return True
    on = copies(groups)[copy]
    held = coverage((Path(netlists) / f"{cell}.spice").read_text(), groups, cell)
    return any(held[key] for key in on)


def split(rows, names, samples, seed, jobs, ib=None, signoff="signoff", folder=FOLDER, netlists=ROOT / "cells",
          groups=GROUPS):
    """Run every copy on every row's bench; return {row: {"ib", "copies": {copy: (mean, sigma) or None}}}.

    Without `ib`, the whole copy first runs at each of a row's IBs, and the row's worst IB is where its
    figure is greatest. The whole is then among the copies. A copy without a device of the bench's cell
    gives None and is not run.
    """
    if ib is None and any(row.ibs for row in rows):
        names = list(dict.fromkeys([*names, WHOLE]))
    folders = write_copies(folder, names, netlists, groups)
    progress(f"{len(folders)} copies written in {Path(folder) / 'netlists'}")
    results = {row.name: {"ib": None, "copies": {}} for row in rows}
    outcomes = {}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            measure(rows, names, samples, seed, ib, signoff, folder, groups, folders, results, outcomes, pool)
        except BaseException:
            # Cancel the runs not yet started, so that a fault ends the split soon
            for outcome in outcomes.values():
                outcome.cancel()
            raise
    return results


def measure(rows, names, samples, seed, ib, signoff, folder, groups, folders, results, outcomes, pool):
    """Start every run of the split in the pool and read each row's spreads into results."""
    def chosen_ib(row):
        if not row.ibs:
            return None
        if ib not in row.ibs:
            raise VarianceError(f"row {row.name} is judged at ib = {', '.join(row.ibs)}, not {ib}")
        return ib

    def start(run):
        if run not in outcomes:
            outcomes[run] = pool.submit(simulate, run, folders[run.copy], samples, seed, signoff, folder)

    # Start the search for the worst IB first, then every run that needs no search
    searched = [row for row in rows if row.ibs and ib is None]
    for row in searched:
        start(Run(WHOLE, row.bench))
    for row in rows:
        if row in searched:
            continue
        results[row.name]["ib"] = chosen_ib(row)
        for name in names:
            if in_cell(name, row.cell, folders[name], groups):
                start(Run(name, row.bench, results[row.name]["ib"]))

    # Pick each searched row's IB, then start its copies there
    for row in searched:
        found = figures(outcomes[Run(WHOLE, row.bench)].result()[0], row.name, samples)
        if lacking := [value for value in row.ibs if value not in found]:
            raise VarianceError(f"{row.name}: the whole run gave no figure at ib = {', '.join(lacking)}")
        results[row.name]["ib"] = worst_ib({value: found[value] for value in row.ibs})
        progress(f"{row.name}: worst at ib={results[row.name]['ib']} of "
                 + ", ".join(f"{value} {found[value]:.4g} {row.unit}" for value in row.ibs))
        for name in names:
            if name != WHOLE and in_cell(name, row.cell, folders[name], groups):
                start(Run(name, row.bench, results[row.name]["ib"]))

    # Read each row's spread from its runs
    for row in rows:
        at = results[row.name]["ib"]
        for name in names:
            if not in_cell(name, row.cell, folders[name], groups):
                results[row.name]["copies"][name] = None
                continue
            run = Run(WHOLE, row.bench) if name == WHOLE and row in searched else Run(name, row.bench, at)
            results[row.name]["copies"][name] = row_spread(outcomes[run].result(), row, samples, at, name)


def check_none(results):
    """Return the faults of the copy without mismatch: a spread that is not zero against the others'."""
    faults = []
    for row, result in results.items():
        spreads = result["copies"]
        if spreads.get(NONE) is None:
            continue
        others = [value[1] for name, value in spreads.items() if name != NONE and value is not None]
        if not others:
            faults.append(f"{row}: the copy without mismatch has nothing to be compared with")
        elif spreads[NONE][1] > ZERO_SPREAD * max(others):
            faults.append(f"{row}: the copy without mismatch spreads by sigma {spreads[NONE][1]:.4g}, "
                          f"over {ZERO_SPREAD:g} of {max(others):.4g}")
    return faults


def table(rows, results, samples, seed, groups=GROUPS):
    """Return the lines of the split: each group's sigma, variance and share, their sum and the whole."""
    error = 100 * math.sqrt(2 / (samples - 1))
    lines = ["", "A device takes other draws in each copy, so the sum of the groups meets the whole only within the "
             f"sampling error, about {error:.0f} % of each variance at {samples} samples."]
    for row in rows:
        result = results[row.name]
        spreads = result["copies"]
        unit = f" ({row.unit})" if row.unit else ""
        squared = f" ({row.unit}^2)" if row.unit else ""
        at = f", ib={result['ib']}" if result["ib"] else ""
        lines += ["", f"{row.name} at {CORNER}{at}, {samples} samples from seed {seed}, sigma = (high - low) / 6 of signoff's lines",
                  "", f"| Group | Sigma{unit} | Variance{squared} | Share of the whole |", "|---|---|---|---|"]
        whole = spreads.get(WHOLE)
        variances = {group.key: (spreads[group.key][1] ** 2 if spreads[group.key] else 0.0)
                     for group in groups if group.key in spreads}
        parts = shares(variances, whole[1] ** 2) if whole else {}
        for group in groups:
            if group.key not in spreads:
                continue
            if spreads[group.key] is None:
                lines.append(f"| {group.title} | none in {row.cell} | 0 | 0 % |")
                continue
            share = f"{100 * parts[group.key]:.1f} %" if whole else "no whole run"
            lines.append(f"| {group.title} | {spreads[group.key][1]:.4g} | {variances[group.key]:.4g} | {share} |")
        if len(variances) == len(groups):
            total = sum(variances.values())
            share = f"{100 * total / whole[1] ** 2:.1f} %" if whole else "no whole run"
            lines.append(f"| Sum of the groups | {math.sqrt(total):.4g} | {total:.4g} | {share} |")
        if whole:
            lines.append(f"| Whole | {whole[1]:.4g} | {whole[1] ** 2:.4g} | 100 % |")
        if spreads.get(NONE):
            lines.append(f"| None | {spreads[NONE][1]:.3g} | {spreads[NONE][1] ** 2:.3g} | |")
    return lines


# Command line

def whole_number(least, most):
    """Return a parser of a whole number from least to most."""
    def parse(text):
        if not re.fullmatch(r"[0-9]+", text) or not least <= int(text) <= most:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number from {least} to {most}")
        return int(text)
    return parse


class Parser(argparse.ArgumentParser):
    """A parser that refuses a bad argument in one line."""

    def error(self, message):
        print(f"mc-split: {message}", file=sys.stderr)
        sys.exit(2)


def names(text):
    return [word for word in text.split(",") if word]


def main(argv=None):
    """Run the split and print its table; exit 1 when a run or the check without mismatch fails."""
    every = [*(group.key for group in GROUPS), WHOLE, NONE]
    parser = Parser(description="Split each mismatch row's variance by device group")
    parser.add_argument("-j", "--jobs", type=whole_number(1, 1024), default=1, help="signoff runs at a time")
    parser.add_argument("--samples", type=whole_number(2, MOST_SAMPLES), default=SAMPLES,
                        help=f"samples of each run (default {SAMPLES})")
    parser.add_argument("--seed", type=whole_number(1, MOST_SEED), default=SEED,
                        help=f"seed of every run (default {SEED})")
    parser.add_argument("--ib", help="IB of the rows judged at several, in place of the worst of a whole run")
    parser.add_argument("--rows", type=names, help="rows with commas between them (default every mismatch row)")
    parser.add_argument("--copies", type=names, default=every,
                        help=f"copies with commas between them (default {','.join(every)})")
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the copies, runs and table")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    try:
        rows = mismatch_rows()
        if args.rows:
            known = {row.name for row in rows}
            if unknown := [name for name in args.rows if name not in known]:
                raise VarianceError(f"no mismatch row {', '.join(unknown)}; the rows are {', '.join(sorted(known))}")
            rows = [row for row in rows if row.name in args.rows]
        for cell in CELLS:
            held = coverage((ROOT / "cells" / f"{cell}.spice").read_text(), GROUPS, f"cells/{cell}.spice")
            progress(f"cells/{cell}.spice: " + ", ".join(f"{key} {len(found)}" for key, found in held.items()))
        progress(f"{len(rows)} rows, copies {', '.join(args.copies)}, {args.samples} samples from seed {args.seed}, "
                 f"{args.jobs} runs at a time")
        results = split(rows, args.copies, args.samples, args.seed, args.jobs, args.ib, args.signoff, folder)
        lines = table(rows, results, args.samples, args.seed)
    except (VarianceError, OSError) as error:
        print(f"mc-split: {error}", file=sys.stderr)
        return 1
    text = "\n".join(["# Mismatch variance by device group", *lines]) + "\n"
    (folder / "table.md").write_text(
        f"<!-- written by grismo.ddga.variance; do not edit -->\n{text}")
    print(text)
    if faults := check_none(results):
        for fault in faults:
            print(f"mc-split: {fault}", file=sys.stderr)
        return 1
    progress(f"table in {folder / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

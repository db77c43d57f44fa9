"""DDGA sign-off on the finger copy"""

import argparse
import json
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = "signoff/ddga.toml"
REPORT = ROOT / "build" / "signoff" / "ddga"
FOLDER = ROOT / "build" / "signoff-fingers"

# Netlist folders of the two runs: the committed schematic and the finger copy
RUNS = {"schematic": "cells", "fingers": "build/fingers"}

# Start and end files of one run: an ngspice deck or a command bench
MARKERS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))

# Verdicts of a run that judged every item
VERDICTS = ("SIGNOFF PASS", "SIGNOFF OPEN")


class SignoffRunError(RuntimeError):
    """A sign-off run that failed or left no report to read."""


def progress(text):
    print(f"signoff-fingers: {text}", flush=True)


def durations(spec):
    """Return {bench: (runs, seconds)} of a spec folder, each run from its command file to its log.

    Each run is one ngspice thread or one command, so its time between the two files is its CPU time
    on an unloaded core. A run without its log fails.
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise SignoffRunError(f"no spec folder at {spec}")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs, seconds = 0, 0.0
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            for start, end in MARKERS:
                if (run / start).is_file():
                    if not (run / end).is_file():
                        raise SignoffRunError(f"{run} has {start} but no {end}")
                    seconds += (run / end).stat().st_mtime - (run / start).stat().st_mtime
                    runs += 1
                    break
            else:
                raise SignoffRunError(f"{run} holds neither {MARKERS[0][0]} nor {MARKERS[1][0]}")
        if runs:
            found[bench.name] = (runs, seconds)
    if not found:
        raise SignoffRunError(f"{spec} holds no run")
    return found


def fault_durations(faults):
    """Return {fault: seconds} from the patch's command file to the last log of the fault."""
    faults = Path(faults)
    found = {}
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        start = fault / "patch.log.cmd"
        logs = [path for path in fault.rglob("*.log")]
        if not start.is_file() or not logs:
            raise SignoffRunError(f"{fault} holds no patch.log.cmd or no log")
        found[fault.name] = max(path.stat().st_mtime for path in logs) - start.stat().st_mtime
    return found


def rows(report):
    """Return {row: (figure, text)} of every row judged on the netlist of a report.json."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
        items = data["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SignoffRunError(f"{report} can't be read as a sign-off report: {error}") from None
    figures = data.get("figures", {})
    texts = {item.get("name", "")[:-len("/schematic")]: item.get("text", "") for item in items
             if item.get("name", "").endswith("/schematic")}

    # Take every row with a figure on the netlist, stretch rows among them
    found = {}
    for key, figure in figures.items():
        if key.startswith("spec.") and key.endswith(".schematic"):
            row = key[len("spec."):-len(".schematic")]
            found[row] = (figure, texts.get(row, ""))
    for row, text in texts.items():
        found.setdefault(row, (None, text))
    if not found:
        raise SignoffRunError(f"{report} judges no row on the netlist")
    return found


def beta_under_faults(faults):
    """Return {fault: [beta of each run]} that the beta bench printed under each fault."""
    found = {}
    for log in sorted(Path(faults).glob("*/run/spec/beta/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("beta = "):
                found.setdefault(log.parts[-6], []).append(float(line.split("=", 1)[1]))
    return found


def run(name, netlists, jobs, signoff):
    """Run the DDGA sign-off on one netlist folder; return (CPU seconds of its children, wall seconds)."""
    command = [signoff, "run", "-j", str(jobs), CONFIGURATION, "-D", f"netlists={netlists}"]
    progress(f"{name}: {' '.join(command)}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SignoffRunError(f"{signoff} is not on PATH") from None
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / f"{name}.txt").write_text(result.stdout + result.stderr)
    lines = result.stdout.strip().splitlines()
    verdict = lines[-1] if lines else ""
    progress(f"{name}: {verdict or 'no verdict'} in {wall:.0f} s, {cpu / 60:.1f} CPU minutes")
    if not verdict.startswith(VERDICTS):
        raise SignoffRunError(f"{name}: signoff ended with {verdict!r}; see {FOLDER / (name + '.txt')}")

    # Keep the report, since the next run empties the folder
    kept = FOLDER / name
    shutil.rmtree(kept, ignore_errors=True)
    shutil.copytree(REPORT, kept)
    return cpu, wall


def summary(measured):
    """Return the lines of the comparison: times bench by bench, faults, and every row's figure."""
    names = list(measured)
    lines = [f"  {'bench':10} " + " ".join(f"{name + ' runs':>14} {name + ' s':>14}" for name in names)]
    times = {name: durations(FOLDER / name / "spec") for name in names}
    for bench in sorted(set().union(*times.values())):
        cells = []
        for name in names:
            runs, seconds = times[name].get(bench, (0, 0.0))
            cells.append(f"{runs:14d} {seconds:14.1f}")
        lines.append(f"  {bench:10} " + " ".join(cells))
    faults = {name: fault_durations(FOLDER / name / "faults") for name in names}
    for fault in sorted(set().union(*faults.values())):
        lines.append(f"  {'fault ' + fault:10} " + " ".join(f"{'':14} {faults[name].get(fault, 0.0):14.1f}"
                                                          for name in names))
    total = {name: sum(seconds for _, seconds in times[name].values()) + sum(faults[name].values())
             for name in names}
    lines.append(f"  {'sum':10} " + " ".join(f"{'':14} {total[name]:14.1f}" for name in names))
    lines.append(f"  {'CPU':10} " + " ".join(f"{'':14} {measured[name][0]:14.1f}" for name in names))
    lines.append(f"  {'wall':10} " + " ".join(f"{'':14} {measured[name][1]:14.1f}" for name in names))

    # Rows and the fault's beta
    figures = {name: rows(FOLDER / name / "report.json") for name in names}
    lines.append(f"  {'row':22} " + " ".join(f"{name:>14}" for name in names))
    for row in figures[names[0]]:
        cells = []
        for name in names:
            figure = figures[name].get(row, (None, ""))[0]
            cells.append(f"{figure:14.5g}" if figure is not None else f"{'none':>14}")
        lines.append(f"  {row:22} " + " ".join(cells))
    for name in names:
        for fault, values in beta_under_faults(FOLDER / name / "faults").items():
            lines.append(f"  beta under {fault} on the {name}: {min(values):.4f} to {max(values):.4f}"
                         f" over {len(values)} runs")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the DDGA sign-off on the schematic and on the finger copy")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores of each signoff run")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("signoff-fingers: failed: --jobs is not a positive whole number", file=sys.stderr)
        return 2
    try:
        measured = {name: run(name, netlists, args.jobs, args.signoff) for name, netlists in RUNS.items()}
        lines = summary(measured)
    except SignoffRunError as error:
        print(f"signoff-fingers: failed: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (FOLDER / "summary.txt").write_text(text)
    print(text, end="")
    progress(f"wrote {FOLDER / 'summary.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bench decks run in ngspice for the tests"""

import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from grismo.sizing.tables import CORNERS, KIT_MODELS

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ddga.spice", "fcs_a.spice")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
"""
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
TIMEOUT_S = 300


def spice_options():
    """Return the [spice] options of the DDGA configuration, which signoff applies to every run."""
    with open(ROOT / "signoff" / "ddga.toml", "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


class BenchError(RuntimeError):
    """A bench deck that ngspice could not run or whose figures could not be read."""


def run_deck(name, corner="tt", params=None, seed=0, extra=(), edits=(), cells=CELLS, folder=None):
    """Run benches/NAME.sp at one corner with the committed cells; return {figure: [values]}.

    The kit's models, the temperature, the parameters (vdd from the corner unless given), the
    configuration's [spice] options and the cells come first, as signoff supplies them. extra holds
    control lines that go in before the deck's .endc, and edits (old line, new text) pairs that change
    the deck's lines; each must match one line. folder holds the cells, the committed cells/ by default.
    """
    folder = ROOT / "cells" if folder is None else Path(folder)
    process, temp, vdd = CORNERS[corner]
    values = {"vdd": vdd, **(params or {})}
    library = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    header = [f".lib {KIT_MODELS}/models/cornerMOShv.lib {library}", f".temp {temp}"]
    header += [f".param {key}={value}" for key, value in values.items()]
    configured = spice_options()
    options = ([f"seed={seed}"] if seed else []) + ([configured] if configured else [])
    if options:
        header.append(".option " + " ".join(options))
    header += [f".include {folder / cell}" for cell in cells]
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for old, new in edits:
        lines = text.split("\n")
        if lines.count(old) != 1:
            raise BenchError(f"{name}.sp holds the line {old!r} {lines.count(old)} times, not once")
        text = "\n".join(new if line == old else line for line in lines)
    title, body = text.split("\n", 1)
    if extra:
        if ".endc" not in body:
            raise BenchError(f"{name}.sp has no .endc to put the extra lines before")
        body = body.replace(".endc", "\n".join(extra) + "\n.endc", 1)
    deck = "\n".join([title] + header + [body])

    with tempfile.TemporaryDirectory(prefix=f"bench_{name}_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT_MODELS / "osdi"))
        (work / "deck.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}.sp at {corner}: ngspice took over {TIMEOUT_S} s") from None
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise BenchError(f"{name}.sp at {corner}: ngspice printed {line.strip()!r}") from None
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors or not figures:
        printed = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{name}.sp at {corner}: exit {result.returncode}, errors {errors}; the last lines"
                         f" printed:\n{printed}")
    print(f"bench: {name} at {corner}: " + ", ".join(f"{key} {value}" for key, value in figures.items()))
    return figures

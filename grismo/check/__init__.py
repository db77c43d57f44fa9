"""Own checks"""

import argparse
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]


def catalogue_paths(root=ROOT):
    """Return the built GDS path of every catalogue cell."""
    from grismo.cells import catalogue
    return [root / "build" / "gds" / f"{name}.gds" for name in catalogue()]


def read_gds(path, error):
    """Read a GDS file and return its layout and single top cell; raise error where that fails."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no GDS at {path}")

    # Check the stream header first, because KLayout also reads other formats without a complaint
    with path.open("rb") as stream:
        header = stream.read(4)
    if len(header) < 4 or header[2:4] != b"\x00\x02":
        raise error(f"{path} has no GDS header record")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} can't be read as GDS: {str(problem).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def run_checks(argv, name, description, check, error, describe, table):
    """Run one check on the GDS files named in argv, or on every catalogue cell, and return the exit status.

    check(path) returns a report with cell, faults and passed, or raises error. describe(report) gives the
    lines that say what was measured, and table(reports) the closing table.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="*", help="GDS files (default: every catalogue cell under build/gds)")
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.gds] or catalogue_paths()

    reports = []
    failed = 0
    for path in paths:
        print(f"{name}: checking {path}")
        try:
            report = check(path)
        except error as problem:
            print(f"{name}: FAIL {path.stem}: {problem}")
            failed += 1
            continue
        reports.append(report)
        for line in describe(report):
            print(f"{name}:   {report.cell} {line}")
        for fault in report.faults:
            print(f"{name}: FAIL {report.cell}: {fault}")
        failed += not report.passed

    print(table(reports))
    print(f"{name}: {len(paths) - failed} passed, {failed} failed")
    return 1 if failed else 0

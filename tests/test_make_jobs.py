"""Makefile JOBS tests"""

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from grismo.sizing.tables import cores

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
TARGETS = ["summary", "signoff", "crossings", "mc-corners", "mc500", "all", "setup", "clean"]


def dry_run(*arguments, jobs=None):
    """Run `make -n` in the project's root; return (exit, output).

    The environment drops the make variables of a calling make and JOBS, so that only the arguments count.
    """
    make = shutil.which("make")
    assert make, "make is not on PATH"
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "JOBS")}
    if jobs is not None:
        environment["JOBS"] = jobs
    result = subprocess.run([make, "-n", "--no-print-directory", "-C", str(ROOT), *arguments], env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_dry_run_runs_no_recipe():
    # Find the recipe lines that make runs even with -n
    lines = MAKEFILE.read_text().splitlines()
    forced = [line for line in lines if line.startswith("\t") and (line.lstrip("\t@-").startswith("+")
                                                                  or "$(MAKE)" in line or "${MAKE}" in line)]
    print(f"make jobs: {len(lines)} lines in the Makefile, {len(forced)} recipe lines that -n would run")
    assert not forced
    assert not re.search(r"^\s*-?include\b", MAKEFILE.read_text(), re.M), "an included makefile is remade under -n"


@pytest.mark.parametrize("jobs", ["0", "abc", "-1", "1.5", "", "2 3", "00"])
def test_bad_jobs_is_refused(jobs):
    code, output = dry_run("summary", f"JOBS={jobs}")
    print(f"make jobs: JOBS={jobs!r}: exit {code}, {output.strip().splitlines()[-1]}")
    assert code != 0
    assert f"JOBS={jobs} is not a positive whole number" in output

    # Check that make printed nothing but the refusal, so that no recipe came first
    assert all("JOBS" in line for line in output.strip().splitlines()), output


@pytest.mark.parametrize("target", TARGETS)
def test_every_target_refuses_jobs_of_zero(target):
    code, output = dry_run(target, "JOBS=0")
    print(f"make jobs: {target} with JOBS=0: exit {code}")
    assert code != 0 and "JOBS=0 is not a positive whole number" in output


def test_jobs_from_the_environment_is_refused():
    code, output = dry_run("summary", jobs="0")
    print(f"make jobs: JOBS=0 in the environment: exit {code}")
    assert code != 0 and "JOBS=0 is not a positive whole number" in output


@pytest.mark.parametrize("jobs", ["1", "2", "16"])
def test_good_jobs_reaches_signoff(jobs):
    code, output = dry_run("summary", f"JOBS={jobs}")
    print(f"make jobs: JOBS={jobs}: exit {code}")
    assert code == 0, output
    assert f"signoff sim -j {jobs} " in output


def test_default_jobs_is_half_the_cores():
    code, output = dry_run("summary")
    cores = int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout)
    expected = cores // 2 if cores > 1 else 1
    print(f"make jobs: default with nproc {cores}: exit {code}, expected -j {expected}")
    assert code == 0, output
    assert f"signoff sim -j {expected} " in output


@pytest.mark.parametrize("target, module", [("tables", "grismo.sizing.tables"), ("sizing-search", "grismo.sizing.search")])
def test_jobs_reaches_the_sweeps(target, module):
    code, output = dry_run(target, "JOBS=3")
    print(f"make jobs: {target} with JOBS=3: exit {code}")
    assert code == 0, output
    assert f"-m {module} -j 3" in output


@pytest.mark.parametrize("text", ["0", "-1", "1.5", "abc", ""])
def test_sweep_cores_are_refused(text):
    with pytest.raises(argparse.ArgumentTypeError, match="is not a positive whole number of cores"):
        cores(text)

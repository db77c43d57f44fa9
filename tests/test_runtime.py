"""Sign-off run time tests"""

import json
import os

import pytest

from grismo.ddga import runtime


def make_run(folder, start, end, seconds, base=1_000_000.0):
    """Write one run's start and end files, seconds apart."""
    folder.mkdir(parents=True)
    (folder / start).write_text("command\n")
    (folder / end).write_text("log\n")
    os.utime(folder / start, (base, base))
    os.utime(folder / end, (base + seconds, base + seconds))


def test_durations_add_up_bench_by_bench(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "cm" / "tt_ib_5u", "run.log.cmd", "run.log", 2.0)
    make_run(spec / "cm" / "tt_ib_80u", "run.log.cmd", "run.log", 3.5)
    make_run(spec / "cmloop" / "tt_ib_5u", "command.log.cmd", "command.log", 7.0)
    found = runtime.durations(spec)
    print(f"runtime: {found}")
    assert found == {"cm": (2, pytest.approx(5.5)), "cmloop": (1, pytest.approx(7.0))}


def test_run_without_its_log_fails(tmp_path):
    run = tmp_path / "spec" / "cm" / "tt"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("command\n")
    with pytest.raises(runtime.SignoffRunError, match="no run.log"):
        runtime.durations(tmp_path / "spec")


def test_run_without_markers_fails(tmp_path):
    (tmp_path / "spec" / "cm" / "tt").mkdir(parents=True)
    with pytest.raises(runtime.SignoffRunError, match="holds neither"):
        runtime.durations(tmp_path / "spec")


@pytest.mark.parametrize("make", [lambda path: None, lambda path: (path / "spec").mkdir()], ids=["missing", "empty"])
def test_missing_or_empty_spec_fails(tmp_path, make):
    make(tmp_path)
    with pytest.raises(runtime.SignoffRunError):
        runtime.durations(tmp_path / "spec")


def test_fault_time_runs_to_its_last_log(tmp_path):
    fault = tmp_path / "faults" / "m1c_half_width"
    make_run(fault, "patch.log.cmd", "patch.log", 1.0)
    make_run(fault / "run" / "spec" / "beta" / "tt", "run.log.cmd", "run.log", 30.0, base=1_000_010.0)
    (fault / "run" / "spec" / "beta" / "tt" / "run.log").write_text("beta = 1.41333\n")
    os.utime(fault / "run" / "spec" / "beta" / "tt" / "run.log", (1_000_040.0, 1_000_040.0))
    assert runtime.fault_durations(tmp_path / "faults") == {"m1c_half_width": pytest.approx(40.0)}
    assert runtime.beta_under_faults(tmp_path / "faults") == {"m1c_half_width": [1.41333]}


def test_rows_of_a_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.beta.schematic": 1.47517},
                                  "checks": {"spec": {"items": [{"name": "beta", "text": "no layout"},
                                                                {"name": "beta/schematic", "text": "1.47517"}]}}}))
    assert runtime.rows(report) == {"beta": (1.47517, "1.47517")}


@pytest.mark.parametrize("text", ["{garbled", json.dumps({"checks": {}}),
                                  json.dumps({"checks": {"spec": {"items": [{"name": "beta", "text": ""}]}}})],
                         ids=["garbled", "no_spec", "no_row_on_the_netlist"])
def test_unreadable_report_fails(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(runtime.SignoffRunError):
        runtime.rows(report)


def test_missing_signoff_fails(capsys):
    assert runtime.main(["--signoff", "nokit", "-j", "1"]) == 1
    assert "is not on PATH" in capsys.readouterr().err

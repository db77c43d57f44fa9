"""cmloop bench tests"""

import importlib
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cases import cmloop_cases as cases
from grismo.ddga.operating import SPICEINIT, deck, device_path, loop_resistor, point_setting
from grismo.ddga.params import from_sizing
from grismo.sizing import cmfb
from grismo.sizing.cmfb import SenseSizes
from grismo.sizing.device import Tables
from grismo.sizing.fcs import FcsSizes
from grismo.sizing.tables import CORNERS, KIT_MODELS

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmloop.py"
JOBS = min(4, max(1, int(os.environ.get("JOBS", os.cpu_count() or 2))))
TIMEOUT_S = 300

# Limits of the comparisons
HAND_MARGIN_DEG = 5.0
HAND_CROSSOVER_RATIO = 1.3
SECOND_COUPLING_RATIO = 1.1
SECOND_MARGIN_DEG = 5.0


def load_bench():
    """Import benches/cmloop.py, which is a script outside the package."""
    spec = importlib.util.spec_from_file_location("cmloop", BENCH)
    module = importlib.util.module_from_spec(spec)
    sys.modules["cmloop"] = module
    spec.loader.exec_module(module)
    return module


cmloop = load_bench()
BenchError = cmloop.BenchError


# The command as signoff runs it

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def run_command(text, corner, ib, folder):
    """Run `python3 benches/cmloop.py` from the project's root as signoff does; return (exit, figures, output)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, header = folder / "cells.spice", folder / "header.spice"
    netlist.write_text(text)
    header.write_text(cmloop.corner_header(corner, ib))
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_IB=f"{ib * 1e6:g}u")
    try:
        result = subprocess.run([shutil.which("python3") or sys.executable, "benches/cmloop.py"], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"cmloop took over {TIMEOUT_S} s in {folder}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


# Device figures of the schematic's operating point, for the hand loop

QUANTITIES = ("gm", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd")
HAND_DEVICES = {
    ("A", "XSTEERTAIL"): "sg13_hv_pmos", ("A", "XSTEERDUMP"): "sg13_hv_pmos",
    ("A", "XM2"): "sg13_hv_nmos", ("A", "XM4"): "sg13_hv_pmos", ("A", "XM3"): "sg13_hv_pmos",
    ("A", "XPTAIL1"): "sg13_hv_pmos", ("A", "XPTRIM1"): "sg13_hv_pmos",
    ("C", "XM1"): "sg13_hv_nmos", ("C", "XM3"): "sg13_hv_pmos",
    ("CM", "XSENSEZP"): "sg13_hv_nmos", ("CM", "XSENSEVCMP"): "sg13_hv_nmos",
    ("CM", "XLOADCMFB"): "sg13_hv_pmos", ("CM", "XTAILP1"): "sg13_hv_nmos",
}
PRINTED = re.compile(r"^(\S+) = (\S+)$")


def operating_figures(corner, point):
    """Return {(cell, device, quantity): value} at one operating point of the schematic, with the loop closed."""
    lines, prefix = deck(point_setting(corner, point))
    probes = {(cell, name, quantity): f"@n.{device_path(prefix, cell, name)}.n{model}[{quantity}]"
              for (cell, name), model in HAND_DEVICES.items() for quantity in QUANTITIES}
    lines += [".control", "op"] + [f"print {probe}" for probe in probes.values()] + [".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="cmloop_op_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT_MODELS / "osdi"))
        (folder / "op.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    printed = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    missing = [probe for probe in probes.values() if probe.lower() not in printed]
    assert result.returncode == 0 and not missing, f"operating point at {corner}, {point}: missing {missing[:2]}"
    return {key: printed[probe.lower()] for key, probe in probes.items()}


def hand_loop(figures, wiring=0.0):
    """Return (crossover, phase margin) of the z integrator and the named poles, from device figures.

    The poles and zeros are those of grismo.sizing.cmfb.loop(), with the schematic's operating point in
    place of the tables. The well capacitances of the sizing are left out, since the schematic has none.
    """
    ddga = from_sizing()

    def value(cell, name, quantity):
        return abs(figures[(cell, name, quantity)])

    def gate_source(cell, name):
        return figures[(cell, name, "cgs")] + figures[(cell, name, "cgsol")]

    def gate_drain(cell, name):
        return figures[(cell, name, "cgd")] + figures[(cell, name, "cgdol")]

    def gate(cell, name):
        return figures[(cell, name, "cgg")] + figures[(cell, name, "cgsol")] + figures[(cell, name, "cgdol")]

    def drain(cell, name):
        return value(cell, name, "cjd") + gate_drain(cell, name)

    # Transconductance of the loop: sense gain times the steering pair's
    gain = value("CM", "XSENSEZP", "gm") / value("CM", "XLOADCMFB", "gm")
    tail, dump = value("A", "XSTEERTAIL", "gm"), value("A", "XSTEERDUMP", "gm")
    transconductance = gain * tail * dump / (tail + dump)

    # z node: the load, the drains of cells A and B, one sense gate, half of cell C's input
    z = cmfb.Z_LOAD + 2 * (drain("A", "XM2") + drain("A", "XM4"))
    z += gate_source("CM", "XSENSEZP") / 2 + gate_drain("CM", "XSENSEZP")
    z += ((gate_source("C", "XM1") + gate_source("C", "XM3")) / 2 + gate_drain("C", "XM1") + gate_drain("C", "XM3")) / 2
    unity = transconductance / (2 * math.pi * z)

    # cmfb line, PMOS tail node, steering source and sense tail node
    line = gate("CM", "XLOADCMFB") + value("CM", "XLOADCMFB", "cjd") + 2 * drain("CM", "XSENSEVCMP")
    line += 2 * gate("A", "XSTEERTAIL") + wiring
    poles = {"cmfb line": value("CM", "XLOADCMFB", "gm") / (2 * math.pi * line)}
    node = 2 * gate_source("A", "XM3") + ddga.fcs.pmos_tail_units * drain("A", "XPTAIL1") + drain("A", "XSTEERTAIL")
    poles["pmos tail node"] = 2 * value("A", "XM3", "gm") / (2 * math.pi * node)
    other = ddga.fcs.trim_units * drain("A", "XPTRIM1")
    source = gate_source("A", "XSTEERTAIL") + gate_source("A", "XSTEERDUMP") + other
    poles["steering source"] = (tail + dump) / (2 * math.pi * source)
    zeros = {"steering source": dump / (2 * math.pi * (gate_source("A", "XSTEERDUMP") + other))}
    sense = 2 * gate_source("CM", "XSENSEZP") + ddga.amplifier.tail_units * drain("CM", "XTAILP1")
    poles["sense tail node"] = 2 * value("CM", "XSENSEZP", "gm") / (2 * math.pi * sense)
    zeros["sense tail node"] = value("CM", "XSENSEZP", "gm") / (2 * math.pi * gate_source("CM", "XSENSEZP"))
    crossover, _, margin = cmfb.phase_sum(unity, poles.values(), zeros.values())
    print(f"cmloop hand: gm loop {transconductance * 1e6:.1f} uS, C_z {z * 1e15:.1f} fF, f_u {unity / 1e6:.1f} MHz; "
          + ", ".join(f"{name} pole {pole / 1e6:.0f} MHz" for name, pole in poles.items()) + "; "
          + ", ".join(f"{name} zero {zero / 1e6:.0f} MHz" for name, zero in zeros.items()))
    return crossover, margin


# Second simulation: the loop broken by an inductor, and driven through a capacitor on the line

PROBE_LINES = "Vprobe cmfb_line cmfb_drive dc 0 ac 1\nIprobe 0 cmfb_drive dc 0 ac 0\n"
BREAK_LINES = "Lbreak cmfb_drive cmfb_line 1g\nCdrive cmfb_line source 1\nVsource source 0 dc 0 ac 1\n"


def broken_loop(text, corner, ib, crossover, folder):
    """Return (coupling at crossover, peak coupling to 1 GHz, crossover, phase margin) of the line driven
    through a capacitor, with the driver side fed back only at DC through an inductor."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(cmloop.corner_header(corner, ib))
    (folder / "probed.spice").write_text(cmloop.cut(text).text())
    (folder / ".spiceinit").write_text("\n".join(cmloop.spiceinit_lines()) + "\n")
    bench = cmloop.deck("header.spice", "probed.spice", cmloop.loop_resistor(ib))
    assert PROBE_LINES in bench, "the bench's probe lines have changed"
    bench = bench.replace(PROBE_LINES, BREAK_LINES)
    bench = bench[:bench.index(".control")] + f""".control
ac dec 40 10 10g
let loop = -v(cmfb_drive) / v(cmfb_line)
let loop_mag = mag(loop)
let loop_margin = 180 + cph(loop) * 180 / pi
let coupling = mag(v(xdut.cmref) / v(cmfb_line))
meas ac crossover when loop_mag=1 fall=1
meas ac margin find loop_margin when loop_mag=1 fall=1
meas ac coupling_at find coupling at={crossover:.6g}
meas ac coupling_peak max coupling from=10 to=1e9
.endc
.end
"""
    (folder / "broken.sp").write_text(bench)
    result = subprocess.run(["ngspice", "-b", "broken.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(crossover|margin|coupling_at|coupling_peak)\s+=\s+(\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    assert result.returncode == 0 and len(values) == 4, f"broken loop in {folder}: {result.stdout[-800:]}"
    return values["coupling_at"], values["coupling_peak"], values["crossover"], values["margin"]


# Runs with ngspice, four at a time

SCHEMATIC_POINTS = [("tt", "80u"), ("tt", "20u"), ("tt", "5u"), ("ss_hot", "80u"), ("ff_cold", "80u")]

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every ngspice case of this file; return {case: result}."""
    folder = tmp_path_factory.mktemp("cmloop")
    schematic = cases.schematic()
    jobs = {
        "pieces tt 80u": lambda: run_command(cases.pieces(), "tt", 80e-6, folder / "pieces_tt_80u"),
        "no line": lambda: run_command(cases.no_line(), "tt", 80e-6, folder / "no_line"),
        "garbled": lambda: run_command(cases.garbled()["a line cut short"], "tt", 80e-6, folder / "garbled"),
        "function tt 80u": lambda: cmloop.loop_at_corner(schematic, "tt", 80e-6, folder / "function_tt_80u"),
        "swapped tt 80u": lambda: run_command(cases.swapped(), "tt", 80e-6, folder / "swapped_tt_80u"),
        "dummies tt 80u": lambda: run_command(cases.dummies(), "tt", 80e-6, folder / "dummies_tt_80u"),
        "fingered tt 80u": lambda: run_command(cases.fingered(), "tt", 80e-6, folder / "fingered_tt_80u"),
        "finger left": lambda: run_command(cases.fingered(("XSENSEVCMN", 1, "net7")), "tt", 80e-6,
                                           folder / "finger_left"),
    }
    for corner, ib in SCHEMATIC_POINTS:
        jobs[f"schematic {corner} {ib}"] = (lambda corner=corner, ib=ib: run_command(
            schematic, corner, cmloop.spice_number(ib), folder / f"schematic_{corner}_{ib}"))
        jobs[f"operating {corner} {ib}"] = (lambda corner=corner, ib=ib: operating_figures(
            corner, f"{ib[:-1]} uA"))
    for name, capacitance in cases.COUPLING_CASES.items():
        jobs[f"coupling {name}"] = (lambda capacitance=capacitance, name=name: run_command(
            cases.coupled(capacitance), "tt", 80e-6, folder / f"coupling_{name[0]}"))
    print(f"cmloop tests: {len(jobs)} ngspice cases, {JOBS} at a time")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    results["folder"] = folder
    return results


def show(name, result):
    code, figures, output = result
    print(f"cmloop {name}: exit {code}, " + ", ".join(f"{key} {value:g}" for key, value in figures.items()))
    return code, figures, output


# The cut: the schematic's count, the line in pieces, and netlists that must fail

def schematic_count_from_its_lines():
    """Sum the widths of the schematic amplifier's devices with a drain on cmfb, from its lines, by model."""
    widths = {}
    for line in cases.block(cases.schematic(), "cmfb_amplifier"):
        tokens = line.split()
        if not tokens[0].startswith("X") or tokens[1] != "cmfb":
            continue
        model = tokens[5]
        widths[model] = widths.get(model, 0) + float(re.search(r"\bw=([\d.]+)u", line).group(1))
    return widths


def test_schematic_count_against_its_lines():
    found = cmloop.schematic_widths()
    expected = schematic_count_from_its_lines()
    print(f"cmloop cut: schematic {cmloop.describe_widths(found)}; from its lines {cmloop.describe_widths(expected)}")
    assert found == pytest.approx(expected)
    assert set(found) == {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_line_in_pieces_moves_every_driver():
    result = cmloop.cut(cases.pieces())
    print(f"cmloop cut: pieces {', '.join(result.pieces)}; moved {', '.join(result.moved)}; loads"
          f" {', '.join(result.loads)}; {cmloop.describe_widths(result.widths)}")
    assert set(result.pieces) == set(cases.PIECE_CAPACITORS)
    assert len(result.moved) == 5
    cmloop.check_count(result.widths, cmloop.schematic_widths())

    # Check that no channel terminal is left on the line and that both steering gates stay on it
    for item in result.elements:
        if cmloop.is_mos(item):
            assert item.nodes[0] not in result.pieces and item.nodes[2] not in result.pieces, item.name
    assert sorted(result.loads) == ["xa.xsteertail g", "xb.xsteertail g"]
    assert result.others == 16
    assert result.probe_piece in result.pieces


def test_schematic_line_is_one_piece():
    result = cmloop.cut(cases.schematic())
    print(f"cmloop cut: schematic pieces {result.pieces}, moved {result.moved}, off the line {result.strays}")
    assert result.pieces == ["cmfb"]
    assert sorted(result.moved) == ["xcm.xloadcmfb d", "xcm.xloadcmfb g", "xcm.xsensevcmn d", "xcm.xsensevcmp d"]
    assert result.strays == {} and result.dummies == [] and result.bridges == []


def test_line_in_pieces_has_no_net_off_the_line():
    result = cmloop.cut(cases.pieces())
    print(f"cmloop cut: pieces, off the line {result.strays}")
    assert result.strays == {}


def test_driver_off_the_line_fails_the_count():
    result = cmloop.cut(cases.pieces("open"))
    print(f"cmloop cut: open via, drivers' width {cmloop.describe_widths(result.widths)}")
    with pytest.raises(BenchError, match="the schematic gives") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays)
    print(f"cmloop cut: open via: {error.value}")
    assert "sg13_hv_nmos is -25.00 % off" in str(error.value)
    assert "cmfb_open (sg13_hv_nmos 7 um)" in str(error.value)


@pytest.mark.parametrize("variant, net", [("one underscore", "cmfb_6"), ("renamed", "net6")])
def test_count_names_the_net_of_the_missing_fingers(variant, net):
    result = cmloop.cut(cases.pieces(variant))
    with pytest.raises(BenchError, match="the schematic gives") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays)
    print(f"cmloop cut: {variant}: {error.value}")
    assert f"off the line on {net} (sg13_hv_nmos 7 um), which no resistor joins to cmfb" in str(error.value)


def test_count_names_a_finger_with_drain_and_source_swapped():
    text = cases.pieces().replace("X5 cmfb__1 vcm tailn", "X5 tailn vcm net6")
    result = cmloop.cut(text)
    with pytest.raises(BenchError, match="the schematic gives") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays)
    print(f"cmloop cut: drain and source swapped: {error.value}")
    assert "net6 (sg13_hv_nmos 7 um)" in str(error.value)


def test_count_says_when_no_net_holds_the_missing_fingers():
    text = cases.pieces().replace("X5 cmfb__1 vcm tailn", "X5 net6 zp tailn")
    result = cmloop.cut(text)
    with pytest.raises(BenchError, match="the schematic gives") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays)
    print(f"cmloop cut: a finger with another gate: {error.value}")
    assert "no net off the line holds width of the short models" in str(error.value)


@pytest.mark.parametrize("node, netlist, expected", [
    ("vss", "schematic", "rbleed joins cmfb to the port vss"),
    ("0", "schematic", "rbleed joins cmfb to ground 0"),
    ("vdd", "pieces", "rbleed joins cmfb at cmfb__3 to the port vdd"),
])
def test_resistor_from_the_line_to_a_port_fails(node, netlist, expected):
    with pytest.raises(BenchError) as error:
        cmloop.cut(cases.bled(node, netlist))
    print(f"cmloop cut: Rbleed to {node} on the {netlist}: {error.value}")
    assert expected in str(error.value)
    assert "is a port of" not in str(error.value)


def test_loose_piece_fails():
    with pytest.raises(BenchError, match="not joined") as error:
        cmloop.cut(cases.pieces("loose"))
    print(f"cmloop cut: loose piece: {error.value}")


def test_nothing_moved_names_the_net_off_the_line():
    result = cmloop.cut(cases.no_driver())
    with pytest.raises(BenchError, match="no terminal was moved") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays)
    print(f"cmloop cut: amplifier off the line: {error.value}")
    assert "off the line on cmfb_amplifier_out" in str(error.value)


def test_no_line_fails():
    with pytest.raises(BenchError, match="no net cmfb") as error:
        cmloop.cut(cases.no_line())
    print(f"cmloop cut: no line: {error.value}")


def test_nothing_moved_fails():
    result = cmloop.cut(cases.no_driver())
    print(f"cmloop cut: amplifier off the line, loads {result.loads}, moved {result.moved}")
    with pytest.raises(BenchError, match="no terminal was moved"):
        cmloop.check_count(result.widths, cmloop.schematic_widths())


@pytest.mark.parametrize("case", sorted(cases.garbled()))
def test_garbled_netlist_fails(case):
    with pytest.raises(BenchError) as error:
        cmloop.cut(cases.garbled()[case])
    print(f"cmloop cut: {case}: {error.value}")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(BenchError, match="no schematic"):
        cmloop.schematic_widths(tmp_path / "ddga.spice")


# Drivers by topology: dummies, exchanged diffusions, fingers, devices between pieces and the width

DUMMY_NAMES = {"nmos": "xcm.xdummysense", "pmos": "xcm.xdummyload"}


@pytest.mark.parametrize("kinds", [("nmos",), ("pmos",), ("nmos", "pmos")], ids=["nmos", "pmos", "both"])
def test_dummy_on_the_line_is_taken_apart(kinds):
    result = cmloop.cut(cases.dummies(kinds))
    print(f"cmloop cut: dummies {', '.join(result.dummies)}; moved {', '.join(result.moved)};"
          f" {cmloop.describe_widths(result.widths)}")
    cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    names = sorted(DUMMY_NAMES[kind] for kind in kinds)
    assert sorted(text.split()[0] for text in result.dummies) == names
    assert all(f"{name} d" in result.loads for name in names)
    assert not any(entry.startswith(tuple(names)) for entry in result.moved)
    assert len(result.moved) == 4


@pytest.mark.parametrize("nodes, dummy", [
    (["cmfb", "vss", "vss", "vss"], True),
    (["cmfb", "vss", "tailp", "vss"], True),
    (["tailp", "tailp", "cmfb", "vss"], True),
    (["cmfb", "cmfb", "vdd", "vdd"], False),
    (["vdd", "cmfb", "cmfb", "vdd"], False),
    (["cmfb", "vcm", "tailp", "vss"], False),
], ids=["gate on source and bulk", "gate on bulk", "gate on drain off the line", "diode", "diode exchanged",
        "driver"])
def test_dummy_by_its_gate(nodes, dummy):
    item = cmloop.Element(name="x1", nodes=nodes, model="sg13_hv_nmos", params=["w=1u"], number=1)
    print(f"cmloop cut: {' '.join(nodes)}: {'a dummy' if dummy else 'not a dummy'}")
    assert cmloop.is_dummy(item, ["cmfb"]) is dummy


def test_source_and_drain_exchanged_count_the_same():
    result = cmloop.cut(cases.swapped())
    print(f"cmloop cut: exchanged, moved {', '.join(result.moved)}; {cmloop.describe_widths(result.widths)}")
    cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    assert sorted(result.moved) == ["xcm.xloadcmfb g", "xcm.xloadcmfb s", "xcm.xsensevcmn d", "xcm.xsensevcmp s"]
    assert result.widths == pytest.approx(cmloop.schematic_widths())


def test_drivers_one_finger_a_device_count_the_same():
    result = cmloop.cut(cases.fingered())
    print(f"cmloop cut: fingers, {len(result.drivers)} drivers, moved {len(result.moved)} terminals,"
          f" dummies {', '.join(result.dummies)}; {cmloop.describe_widths(result.widths)}")
    cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    assert len(result.drivers) == 11 and len(result.moved) == 14 and len(result.dummies) == 2
    assert result.widths == pytest.approx(cmloop.schematic_widths())


@pytest.mark.parametrize("left, expected", [
    (("XSENSEVCMN", 1, "net7"), "sg13_hv_nmos is -12.50 % off, past 1 %; width of the short models sits off the"
                                " line on xcm.net7 (sg13_hv_nmos 3.5 um)"),
    (("XSENSEVCMP", 0, "cmfb_7"), "sg13_hv_nmos is -12.50 % off, past 1 %; width of the short models sits off"
                                  " the line on xcm.cmfb_7 (sg13_hv_nmos 3.5 um)"),
    (("XLOADCMFB", 0, "net8"), "sg13_hv_pmos is -33.33 % off, past 1 %; width of the short models sits off the"
                               " line on xcm.net8 (sg13_hv_pmos 4 um)"),
], ids=["sense finger exchanged", "sense finger", "diode finger"])
def test_driver_finger_left_on_the_line_fails(left, expected):
    result = cmloop.cut(cases.fingered(left))
    with pytest.raises(BenchError, match="the schematic gives") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    print(f"cmloop cut: {left[0]} finger {left[1]} on {left[2]}: {error.value}")
    assert expected in str(error.value)


@pytest.mark.parametrize("net, named", [("cmfb_9", True), ("net9", False)])
def test_diode_finger_left_with_its_gate(net, named):
    # Only the name rule finds a diode finger whose gate left with its drain
    result = cmloop.cut(cases.fingered(("XLOADCMFB", 0, net), gate_too=True))
    with pytest.raises(BenchError, match="sg13_hv_pmos is -33.33 % off") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    print(f"cmloop cut: diode finger with its gate on {net}: {error.value}")
    assert (f"off the line on xcm.{net} (sg13_hv_pmos 4 um)" in str(error.value)) is named


@pytest.mark.parametrize("variant, name", [("schematic", "xcm.xbridge"), ("pieces", "x11")])
def test_device_between_pieces_stays_whole_on_the_load_side(variant, name):
    result = cmloop.cut(cases.bridged(variant))
    print(f"cmloop cut: {variant}, bridges {', '.join(result.bridges)}; moved {', '.join(result.moved)}")
    cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    assert [text.split()[0] for text in result.bridges] == [name]
    assert not any(entry.startswith(f"{name} ") for entry in result.moved)
    item = next(item for item in result.elements if item.name == name)
    assert item.nodes[0] in result.pieces and item.nodes[2] in result.pieces


def test_driver_shorted_onto_the_line_fails_the_count():
    result = cmloop.cut(cases.bridged("shorted driver"))
    with pytest.raises(BenchError, match="the schematic gives") as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    print(f"cmloop cut: shorted driver: {error.value}")
    assert "sg13_hv_nmos is -50.00 % off" in str(error.value)
    assert "not counted, with both channel terminals on the line: xcm.xsensevcmp" in str(error.value)


# XSENSEVCMN's w for a total NMOS width of 28 um +0.99 %, +1.01 %, -0.99 % and -1.01 %
WIDTH_CASES = [("14.2772u", True), ("14.2828u", False), ("13.7228u", True), ("13.7172u", False)]


@pytest.mark.parametrize("width, passes", WIDTH_CASES)
def test_netlist_width_just_inside_and_past_1_percent(width, passes):
    result = cmloop.cut(cases.resized(width))
    schematic = cmloop.schematic_widths()
    share = result.widths["sg13_hv_nmos"] / schematic["sg13_hv_nmos"] - 1
    print(f"cmloop count: XSENSEVCMN w={width}, NMOS width {share * 100:+.3f} %, {'passes' if passes else 'fails'}")
    if passes:
        cmloop.check_count(result.widths, schematic, result.strays, result.bridges)
    else:
        with pytest.raises(BenchError, match="past 1 %"):
            cmloop.check_count(result.widths, schematic, result.strays, result.bridges)


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_width_just_inside_and_past_1_percent(model, share, passes):
    schematic = {"sg13_hv_nmos": 28.0, "sg13_hv_pmos": 12.0}
    found = {**schematic, model: schematic[model] * (1 + share)}
    print(f"cmloop count: {model} {share * 100:+.2f} %, {'passes' if passes else 'fails'}")
    if passes:
        cmloop.check_count(found, schematic)
    else:
        with pytest.raises(BenchError, match=re.escape(f"{model} is {share * 100:+.2f} % off, past 1 %")):
            cmloop.check_count(found, schematic)


@pytest.mark.parametrize("nmos, pmos", [(1.02, 0.98), (0.98, 1.02)])
def test_both_models_off_are_named(nmos, pmos):
    schematic = {"sg13_hv_nmos": 28.0, "sg13_hv_pmos": 12.0}
    found = {"sg13_hv_nmos": 28.0 * nmos, "sg13_hv_pmos": 12.0 * pmos}
    with pytest.raises(BenchError) as error:
        cmloop.check_count(found, schematic)
    print(f"cmloop count: NMOS x {nmos}, PMOS x {pmos}: {error.value}")
    assert f"sg13_hv_nmos is {(nmos - 1) * 100:+.2f} % off" in str(error.value)
    assert f"sg13_hv_pmos is {(pmos - 1) * 100:+.2f} % off" in str(error.value)


@pytest.mark.parametrize("found, expected", [
    ({"sg13_hv_nmos": 28.0}, "no sg13_hv_pmos drives the line"),
    ({"sg13_hv_nmos": 28.0, "sg13_hv_pmos": 12.0, "sg13_lv_pmos": 1.0},
     "sg13_lv_pmos drives the line, but not in the schematic"),
], ids=["missing here", "missing in the schematic"])
def test_model_on_one_side_fails(found, expected):
    with pytest.raises(BenchError) as error:
        cmloop.check_count(found, {"sg13_hv_nmos": 28.0, "sg13_hv_pmos": 12.0})
    print(f"cmloop count: {error.value}")
    assert expected in str(error.value)


def test_driver_of_another_model_fails():
    result = cmloop.cut(cases.other_model())
    with pytest.raises(BenchError) as error:
        cmloop.check_count(result.widths, cmloop.schematic_widths(), result.strays, result.bridges)
    print(f"cmloop count: diode load of sg13_lv_pmos: {error.value}")
    assert "no sg13_hv_pmos drives the line" in str(error.value)
    assert "sg13_lv_pmos drives the line, but not in the schematic" in str(error.value)


# Tian's formula on a two-port whose loop gain is known

def probe_readings(y11, y12, y21, y22):
    """Return (v(drive), v(line)) of the voltage run and i(vprobe) of the current run on a two-port.

    The two-port takes i_drive = y11 v_drive + y12 v_line and i_line = y21 v_drive + y22 v_line.
    """
    total = y11 + y12 + y21 + y22
    drive = -(y12 + y22) / total
    return drive, drive + 1, -(y21 + y22) / total


@pytest.mark.parametrize("frequency", [1e3, 1e6, 5e7, 3e8])
def test_tian_gives_the_loop_of_a_loaded_driver(frequency):
    # Driver of output admittance Yo driven from the line through gm, and a load YL on the line
    s = 2j * math.pi * frequency
    gm, output, load = 1e-4 / (1 + s / 2e9), 2e-4 + s * 30e-15, 1e-7 + s * 60e-15
    expected = gm / (output + load)
    found = cmloop.tian(*probe_readings(output, gm, 0, load))
    print(f"cmloop tian: {frequency:g} Hz, loop gain {found:.5g}, expected {expected:.5g}")
    assert abs(found - expected) <= 1e-9 * abs(expected)


def test_tian_is_exact_where_voltage_injection_is_not():
    # A load comparable with the driver's output makes -v(drive) / v(line) read high
    s = 2j * math.pi * 5e7
    gm, output, load = 1e-4, 2e-4, 1e-4 + s * 100e-15
    drive, line, current = probe_readings(output, gm, 0, load)
    voltage_only = -drive / line
    found = cmloop.tian(drive, line, current)
    print(f"cmloop tian: voltage injection {abs(voltage_only):.4f}, Tian {abs(found):.4f},"
          f" expected {abs(gm / (output + load)):.4f}")
    assert abs(found - gm / (output + load)) < 1e-12
    assert abs(voltage_only) > 1.2 * abs(found)


def test_tian_with_no_reading_fails():
    with pytest.raises(BenchError):
        cmloop.tian(0.5, 0.0, 1e-3)


# Margins of a loop gain

FREQUENCIES = [10 * 10 ** (index / 40) for index in range(361)]


def two_pole(frequencies, dc_gain, dominant, second):
    return [dc_gain / ((1 + 1j * f / dominant) * (1 + 1j * f / second)) for f in frequencies]


def test_margin_of_a_two_pole_loop():
    unity, second = 50e6, 150e6
    gain = two_pole(FREQUENCIES, 1e4, unity / 1e4, second)
    margin, crossover, crossings = cmloop.margins(FREQUENCIES, gain)
    expected_crossover, _, expected = cmfb.phase_sum(unity, [second])
    print(f"cmloop margins: {margin:.3f} degrees at {crossover / 1e6:.3f} MHz; sizing's phase sum"
          f" {expected:.3f} at {expected_crossover / 1e6:.3f} MHz")
    assert crossings == 1
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=0.005)


def test_least_margin_of_two_crossings():
    gain = [value * (1 + 30 * math.exp(-((math.log10(f) - 8.6) / 0.08) ** 2))
            for f, value in zip(FREQUENCIES, two_pole(FREQUENCIES, 1e4, 5e3, 150e6))]
    margin, _, crossings = cmloop.margins(FREQUENCIES, gain)
    first, _, _ = cmloop.margins(FREQUENCIES[:300], gain[:300])
    print(f"cmloop margins: {crossings} crossings, least margin {margin:.2f}, first {first:.2f} degrees")
    assert crossings == 3
    assert margin < first


@pytest.mark.parametrize("case", ["below 1", "positive feedback", "no crossing"])
def test_loop_that_gives_no_margin_fails(case):
    gain = {"below 1": two_pole(FREQUENCIES, 0.9, 1e3, 1e8),
            "positive feedback": [-value for value in two_pole(FREQUENCIES, 1e4, 5e3, 150e6)],
            "no crossing": two_pole(FREQUENCIES, 1e9, 1e3, 1e12)}[case]
    with pytest.raises(BenchError) as error:
        cmloop.margins(FREQUENCIES, gain)
    print(f"cmloop margins: {case}: {error.value}")


# Limits just inside and just past

@pytest.mark.parametrize("coupling, passes", [(0.0499, True), (0.0501, False)])
def test_coupling_limit(coupling, passes):
    print(f"cmloop limits: cmref coupling {coupling * 100:.2f} %, {'passes' if passes else 'fails'}")
    if passes:
        cmloop.check_coupling(coupling)
    else:
        with pytest.raises(BenchError, match="past 5 %"):
            cmloop.check_coupling(coupling)


@pytest.mark.parametrize("differential, passes", [(0.299, True), (-0.301, False)])
def test_differential_limit(differential, passes):
    print(f"cmloop limits: v(zp) - v(zn) {differential:+.3f} V, {'passes' if passes else 'fails'}")
    if passes:
        cmloop.check_differential(differential)
    else:
        with pytest.raises(BenchError, match="past 0.3 V"):
            cmloop.check_differential(differential)


# Bench inputs

@pytest.mark.parametrize("ib", [5e-6, 20e-6, 80e-6])
def test_resistor_table_is_the_operating_point_resistor(ib):
    found, expected = cmloop.loop_resistor(ib), loop_resistor(ib)
    print(f"cmloop inputs: {ib * 1e6:g} uA, {found:.0f} Ohm, grismo.ddga.operating {expected:.0f} Ohm")
    assert found == pytest.approx(expected, rel=0.005)


def test_resistor_between_points_and_outside():
    between = cmloop.loop_resistor(40e-6)
    print(f"cmloop inputs: 40 uA, {between:.0f} Ohm")
    assert cmloop.loop_resistor(80e-6) < between < cmloop.loop_resistor(20e-6)
    with pytest.raises(BenchError, match="outside"):
        cmloop.loop_resistor(100e-6)


def test_header_without_ib_fails():
    header = cmloop.corner_header("tt", 80e-6)
    assert ".param ib=8e-05" in header
    with pytest.raises(BenchError, match="no .param ib") as error:
        cmloop.header_ib(header.replace(".param ib=8e-05", ""))
    print(f"cmloop inputs: header without ib: {error.value}")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_corner_header_follows_the_limits(corner):
    header = cmloop.corner_header(corner, 20e-6)
    process, temp, vdd = CORNERS[corner]
    print(f"cmloop inputs: {corner}: " + "; ".join(header.splitlines()[1:]))
    assert f"mos_{process}" in header and f".temp {temp}" in header and f".param vdd={vdd:g}" in header
    assert cmloop.header_ib(header) == pytest.approx(20e-6)


def test_command_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "benches/cmloop.py"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    print(f"cmloop command: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0


def test_command_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(cmloop.corner_header("tt", 80e-6))
    environment = {**os.environ, "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run(["python3", "benches/cmloop.py"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    print(f"cmloop command: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and "no file" in result.stderr


def bad_input(folder, case):
    """Return the environment of one bad input to the command, and the words its message must hold."""
    netlist, header, run = folder / "cells.spice", folder / "header.spice", folder / "run"
    netlist.write_text(cases.schematic())
    header.write_text(cmloop.corner_header("tt", 80e-6))
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(run), "SIGNOFF_IB": "80u"}
    if case == "netlist not UTF-8":
        netlist.write_bytes(cases.latin1())
        return environment, f"SIGNOFF_NETLIST {netlist} is not UTF-8 text: byte 0xb5 on line 2"
    if case == "header not UTF-8":
        header.write_bytes(cmloop.corner_header("tt", 80e-6).replace("* tt", "* tt at 80 \u00b5A").encode("latin-1"))
        return environment, f"SIGNOFF_HEADER {header} is not UTF-8 text: byte 0xb5 on line 1"
    if case == "netlist a folder":
        environment["SIGNOFF_NETLIST"] = str(folder)
        return environment, f"SIGNOFF_NETLIST {folder} is a folder, not a file"
    if case == "IB not a number":
        environment["SIGNOFF_IB"] = "abc"
        return environment, "SIGNOFF_IB 'abc' is not a SPICE number"
    if case == "IB empty":
        environment["SIGNOFF_IB"] = ""
        return environment, "SIGNOFF_IB '' is not a SPICE number"
    if case == "IB not the header's":
        environment["SIGNOFF_IB"] = "20u"
        return environment, "SIGNOFF_IB 20u differs from the header's ib"
    if case == "folder a file":
        run.write_text("")
        return environment, f"SIGNOFF_DIR {run} is a file, not a folder"
    if case == "folder under a file":
        run.write_text("")
        environment["SIGNOFF_DIR"] = str(run / "inner")
        return environment, f"SIGNOFF_DIR {run / 'inner'} can't be made"
    raise ValueError(case)


@pytest.mark.parametrize("case", ["netlist not UTF-8", "header not UTF-8", "netlist a folder", "IB not a number",
                                  "IB empty", "IB not the header's", "folder a file", "folder under a file"])
def test_command_names_a_bad_input_in_one_line(tmp_path, case):
    environment, expected = bad_input(tmp_path, case)
    result = subprocess.run(["python3", "benches/cmloop.py"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    print(f"cmloop command: {case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1
    assert "Traceback" not in result.stdout + result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"cmloop: failed: {expected}")


# The command on the schematic and on the RC netlist

@pytest.mark.parametrize("corner, ib", SCHEMATIC_POINTS, ids=[f"{corner}-{ib}" for corner, ib in SCHEMATIC_POINTS])
def test_command_on_the_schematic(runs, corner, ib):
    code, figures, output = show(f"schematic {corner} {ib}", runs[f"schematic {corner} {ib}"])
    assert code == 0, output[-1500:]
    assert set(figures) == {"phase_margin_deg", "crossover_mhz", "cmref_coupling_pct", "cmref_peak_pct",
                            "cmref_peak_mhz"}
    assert "moved 4 terminals" in output


def test_function_gives_the_command_loop(runs):
    loop = runs["function tt 80u"]
    _, figures, _ = runs["schematic tt 80u"]
    at_crossover = min(range(len(loop.frequencies)), key=lambda index: abs(loop.frequencies[index] - loop.crossover))
    print(f"cmloop function: {loop.phase_margin:.3f} degrees at {loop.crossover / 1e6:.3f} MHz, loop gain"
          f" {abs(loop.gain[at_crossover]):.3f} at {loop.frequencies[at_crossover] / 1e6:.3f} MHz,"
          f" {len(loop.frequencies)} frequencies")
    assert loop.phase_margin == pytest.approx(figures["phase_margin_deg"], abs=1e-3)
    assert loop.crossover / 1e6 == pytest.approx(figures["crossover_mhz"], abs=1e-3)
    assert len(loop.gain) == len(loop.frequencies) == 361
    assert abs(loop.gain[at_crossover]) == pytest.approx(1, abs=0.05)


def test_command_on_the_line_in_pieces(runs):
    code, figures, output = show("pieces tt 80u", runs["pieces tt 80u"])
    _, schematic, _ = runs["schematic tt 80u"]
    assert code == 0, output[-1500:]
    assert "moved 5 terminals" in output
    print(f"cmloop pieces: {cases.WIRING * 1e15:g} fF on the line takes"
          f" {schematic['phase_margin_deg'] - figures['phase_margin_deg']:.2f} degrees")
    assert figures["phase_margin_deg"] < schematic["phase_margin_deg"]


@pytest.mark.parametrize("case", ["swapped", "dummies", "fingered"])
def test_command_on_drivers_written_otherwise(runs, case):
    code, figures, output = show(f"{case} tt 80u", runs[f"{case} tt 80u"])
    _, schematic, _ = runs["schematic tt 80u"]
    assert code == 0, output[-1500:]
    print(f"cmloop {case}: {figures['phase_margin_deg']:.2f} degrees at {figures['crossover_mhz']:.2f} MHz, the"
          f" schematic {schematic['phase_margin_deg']:.2f} degrees at {schematic['crossover_mhz']:.2f} MHz")
    assert "drivers' width sg13_hv_nmos 28 um, sg13_hv_pmos 12 um" in output
    if case != "swapped":
        assert "took 2 dummies apart" in output


def test_command_fails_on_a_driver_finger_left_on_the_line(runs):
    code, figures, output = runs["finger left"]
    print(f"cmloop finger left: exit {code}, {output.strip().splitlines()[-1]}")
    assert code == 1
    assert "phase_margin_deg" not in figures
    assert "off the line on xcm.net7 (sg13_hv_nmos 3.5 um)" in output


@pytest.mark.parametrize("case", ["no line", "garbled"])
def test_command_fails_on_a_bad_netlist(runs, case):
    code, figures, output = runs[case]
    print(f"cmloop {case}: exit {code}, {output.strip().splitlines()[-1]}")
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_coupling_of_4_percent_passes(runs):
    code, figures, output = show("coupling 4 %", runs["coupling 4 %"])
    assert code == 0, output[-1500:]
    assert 3.5 < figures["cmref_coupling_pct"] < 5.0


def test_coupling_of_6_percent_fails(runs):
    code, figures, output = show("coupling 6 %", runs["coupling 6 %"])
    assert code != 0
    assert 5.0 < figures["cmref_coupling_pct"] < 6.5
    assert "past 5 %" in output


# The finger-by-finger copy at every locked corner

FINGER_CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")


def finger_copy():
    """Return the finger-by-finger copy's ddga.spice from grismo.ddga.fingers, or fail naming the missing module."""
    try:
        fingers = importlib.import_module("grismo.ddga.fingers")
    except ModuleNotFoundError as error:
        if error.name != "grismo.ddga.fingers":
            raise
        pytest.fail("grismo.ddga.fingers is missing, so the finger-by-finger copy can't be written and cmloop"
                    " has not run on it", pytrace=False)
    return fingers.texts()["ddga.spice"]


def test_finger_copy_at_every_corner(tmp_path):
    copy = tmp_path / "fingers" / "ddga.spice"
    copy.parent.mkdir()
    copy.write_text(finger_copy())
    print(f"cmloop finger copy: {copy} ({len(copy.read_text().splitlines())} lines), {len(FINGER_CORNERS)} corners"
          f" at 80 uA beside the schematic, {JOBS} at a time")

    # Run the copy and the schematic at each corner
    jobs = {}
    for corner in FINGER_CORNERS:
        jobs[("copy", corner)] = (lambda corner=corner: run_command(
            copy.read_text(), corner, 80e-6, tmp_path / f"copy_{corner}"))
        jobs[("schematic", corner)] = (lambda corner=corner: run_command(
            cases.schematic(), corner, 80e-6, tmp_path / f"schematic_{corner}"))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    # Print each corner's margin against the schematic's
    failed = []
    for corner in FINGER_CORNERS:
        code, figures, output = results[("copy", corner)]
        _, schematic, _ = results[("schematic", corner)]
        if code != 0 or "phase_margin_deg" not in figures:
            last = output.strip().splitlines()[-1] if output.strip() else "no output"
            failed.append(f"{corner}: exit {code}, {last}")
            continue
        reference = (f"{schematic['phase_margin_deg']:.2f} degrees at {schematic['crossover_mhz']:.2f} MHz"
                     if "phase_margin_deg" in schematic else "no figure")
        print(f"cmloop finger copy {corner} 80u: {figures['phase_margin_deg']:.2f} degrees at"
              f" {figures['crossover_mhz']:.2f} MHz; the schematic {reference}")
    assert not failed, "cmloop failed on the finger-by-finger copy at " + "; ".join(failed)


# The probed loop against the hand loop and against a second simulation

HAND_CASES = [("schematic", corner, ib, 0.0) for corner, ib in SCHEMATIC_POINTS]
HAND_CASES.insert(1, ("pieces", "tt", "80u", cases.WIRING))


@pytest.mark.parametrize("netlist, corner, ib, wiring", HAND_CASES,
                         ids=[f"{netlist}-{corner}-{ib}" for netlist, corner, ib, _ in HAND_CASES])
def test_phase_margin_against_the_hand_loop(runs, netlist, corner, ib, wiring):
    case = f"{netlist} {corner} {ib}"
    code, figures, output = runs[case]
    assert code == 0, output[-1500:]
    crossover, margin = hand_loop(runs[f"operating {corner} {ib}"], wiring)
    sizing = cmfb.loop(Tables(), FcsSizes(), SenseSizes(), corner, CORNERS[corner][2], cmloop.spice_number(ib),
                       wiring=wiring)
    print(f"cmloop {case}: probe {figures['phase_margin_deg']:.2f} degrees at {figures['crossover_mhz']:.2f} MHz;"
          f" hand {margin:.2f} degrees at {crossover / 1e6:.2f} MHz; sizing {sizing.phase_margin:.2f} degrees at"
          f" {sizing.crossover / 1e6:.2f} MHz, {wiring * 1e15:g} fF on the line")
    assert abs(figures["phase_margin_deg"] - margin) <= HAND_MARGIN_DEG
    ratio = figures["crossover_mhz"] * 1e6 / crossover
    assert 1 / HAND_CROSSOVER_RATIO < ratio < HAND_CROSSOVER_RATIO


def test_coupling_against_the_broken_loop(runs):
    code, figures, output = runs["schematic tt 80u"]
    assert code == 0, output[-1500:]
    coupling, peak, crossover, margin = broken_loop(cases.schematic(), "tt", 80e-6, figures["crossover_mhz"] * 1e6,
                                                    runs["folder"] / "broken_80u")
    print(f"cmloop second simulation: cmref {coupling * 100:.3f} % at the probe's crossover, peak {peak * 100:.2f} %,"
          f" loop -v(drive) / v(line) {margin:.2f} degrees at {crossover / 1e6:.2f} MHz; probe"
          f" {figures['cmref_coupling_pct']:.3f} %, peak {figures['cmref_peak_pct']:.2f} %,"
          f" {figures['phase_margin_deg']:.2f} degrees at {figures['crossover_mhz']:.2f} MHz")
    assert 1 / SECOND_COUPLING_RATIO < figures["cmref_coupling_pct"] / (coupling * 100) < SECOND_COUPLING_RATIO
    assert 1 / SECOND_COUPLING_RATIO < figures["cmref_peak_pct"] / (peak * 100) < SECOND_COUPLING_RATIO
    assert abs(figures["phase_margin_deg"] - margin) <= SECOND_MARGIN_DEG

"""Kit mismatch terms of the sizing"""

import math
import re
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from grismo.ddga.netlist import fcs_lines
from grismo.ddga.operating import point_setting, run
from grismo.ddga.params import from_sizing
from grismo.sizing import cmfb, fcs, mismatch, report
from grismo.sizing.fcs import FcsSizes, Size
from grismo.sizing.mismatch import KIT_TERMS, KitConstants, KitMismatch, read_kit_constants
from grismo.sizing.tables import KIT_MODELS, SPICEINIT

MODEL_LIBRARY = KIT_MODELS / "models" / "sg13g2_moshv_mod_mismatch.lib"

# Monte Carlo of one cell's mirror groups: seeds, runs at once, bias and the agreement asked
SEEDS = range(1, 41)
JOBS = 4
IB = 5e-6
TOLERANCE = 0.15
UNIT_TOLERANCE = 0.10
TIMEOUT_S = 120
MIRROR_GROUPS = ("XNDIODE", "XNTAIL", "XNFLIP", "XNCASCODE", "XPDIODE", "XPTAIL", "XPTRIM")
UNIT_GROUPS = {"nmos": ("XNDIODE", "XNTAIL", "XNFLIP"), "pmos": ("XPDIODE", "XPTAIL", "XPTRIM")}

# Diodes of one run
DIODE_SAMPLES = 200

NUMBER = re.compile(r"^(\S+) = (\S+)$")


@pytest.fixture(scope="module")
def kit():
    return read_kit_constants()


def only(kit, *names):
    """Return a KitMismatch with only the named terms of both device types, the others at 0."""
    def keep(constants):
        return KitConstants(**{term: getattr(constants, term) if term in names else 0.0 for term in KIT_TERMS})
    return KitMismatch(path=kit.path, nmos=keep(kit.nmos), pmos=keep(kit.pmos))


# Kit library

def test_kit_constants_from_the_library(kit):
    print(f"sizing mismatch: {kit.path}: {kit.text()}")
    assert kit.nmos == KitConstants(threshold=0.007, current_factor=0.005, width=3e-9, length=3e-9)
    assert kit.pmos == KitConstants(threshold=0.0045, current_factor=0.004, width=3e-9, length=3e-9)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_kit_draws_each_term_once_an_instance(kind):
    text = MODEL_LIBRARY.read_text()
    switch = r"\(mm_ok != 1 \? 0 : 1\)"
    draws = {
        "w": rf"w='agauss\(w, sg13g2_hv_{kind}_dw_mm, {switch}\)'",
        "l": rf"l='agauss\(l, sg13g2_hv_{kind}_dl_mm, {switch}\)'",
        "delvto": rf"delvto='agauss\(0, sg13g2_hv_{kind}_delvto_mm/sqrt\(m\*l\*w\*1e12\), {switch}\)'",
        "factuo": rf"factuo='agauss\(1, sg13g2_hv_{kind}_factuo_mm/sqrt\(m\*l\*w\*1e12\), {switch}\)'",
    }
    counts = {name: len(re.findall(pattern, text)) for name, pattern in draws.items()}
    header = re.search(rf"^\.subckt sg13_hv_{kind} d g s b\n\+ .*\bmm_ok=(\d+)", text, re.MULTILINE)
    print(f"sizing mismatch: sg13_hv_{kind} draws {counts}, mm_ok defaults to {header and header.group(1)}")
    assert header and header.group(1) == "1"
    assert all(count > 0 for count in counts.values())
    assert len(set(counts.values())) == 1


def test_agauss_third_argument_divides_the_deviation(tmp_path):
    # Check that agauss(nominal, deviation, 1) draws a sigma of deviation in this ngspice
    lines = ["* agauss", ".option seed=3", ".subckt unit a b divisor=1", "R1 a b r='agauss(1000, 100, divisor)'",
             ".ends", "V1 n 0 1"]
    for divisor in (1, 3):
        lines += [f"X{divisor}_{index} n 0 unit divisor={divisor}" for index in range(300)]
    lines += [".control", "op", "show r > show.txt", ".endc", ".end"]
    (tmp_path / "agauss.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "agauss.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # Resistances by instance
    values, names = {}, []
    for line in (tmp_path / "show.txt").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "device":
            names = fields[1:]
        elif fields and fields[0] == "resistance":
            values.update(zip(names, map(float, fields[1:])))
    sigmas = {}
    for divisor in (1, 3):
        drawn = [value for name, value in values.items() if name.startswith(f"r.x{divisor}_")]
        assert len(drawn) == 300
        sigmas[divisor] = statistics.stdev(drawn)
    print(f"sizing mismatch: agauss(1000, 100, 1) drew a sigma of {sigmas[1]:.1f} Ohm, "
          f"agauss(1000, 100, 3) {sigmas[3]:.1f} Ohm, 300 instances each")
    assert sigmas[1] == pytest.approx(100, rel=0.12)
    assert sigmas[3] == pytest.approx(100 / 3, rel=0.12)


# Kit library, missing or garbled

def library(tmp_path, change=None, drop=None):
    """Write a copy of the kit's library with one parameter's line changed or dropped; return its path."""
    lines = mismatch.KIT_LIBRARY.read_text().splitlines()
    out = []
    for line in lines:
        name = line.split()[1] if line.startswith(".param") else None
        if name == drop:
            continue
        out.append(change[1] if change and name == change[0] else line)
    path = tmp_path / "sg13g2_moshv_mismatch.lib"
    path.write_text("\n".join(out) + "\n")
    return path


def test_copied_library_reads_the_same(tmp_path, kit):
    copied = read_kit_constants(library(tmp_path))
    assert (copied.nmos, copied.pmos) == (kit.nmos, kit.pmos)


def test_missing_library_fails(tmp_path):
    path = tmp_path / "sg13g2_moshv_mismatch.lib"
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} does not exist"):
        read_kit_constants(path)


def test_missing_parameter_fails(tmp_path):
    path = library(tmp_path, drop="sg13g2_hv_pmos_dl_mm")
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} has no \.param sg13g2_hv_pmos_dl_mm"):
        read_kit_constants(path)


@pytest.mark.parametrize("line", [
    ".param sg13g2_hv_nmos_dw_mm      = 3e-9x",
    ".param sg13g2_hv_nmos_dw_mm      = nan",
    ".param sg13g2_hv_nmos_dw_mm      = -3e-9",
    ".param sg13g2_hv_nmos_dw_mm      = 0",
    ".param sg13g2_hv_nmos_dw_mm      = 3n",
    ".param sg13g2_hv_nmos_dw_mm        3e-9",
    ".param sg13g2_hv_nmos_dw_mm      =",
], ids=["suffix", "nan", "negative", "zero", "spice unit", "no sign", "no value"])
def test_garbled_parameter_fails(tmp_path, line):
    path = library(tmp_path, change=("sg13g2_hv_nmos_dw_mm", line))
    number = path.read_text().splitlines().index(line) + 1
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} line {number} "):
        read_kit_constants(path)


def test_parameter_set_twice_fails(tmp_path):
    path = library(tmp_path)
    path.write_text(path.read_text() + ".param sg13g2_hv_pmos_factuo_mm  = 0.008\n")
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))} line \d+ sets sg13g2_hv_pmos_factuo_mm a second"):
        read_kit_constants(path)


def test_report_fails_without_the_library(tmp_path, monkeypatch, capsys):
    missing = tmp_path / "sg13g2_moshv_mismatch.lib"
    monkeypatch.setattr(mismatch, "KIT_LIBRARY", missing)
    assert report.main(["fcs"]) == 1
    assert str(missing) in capsys.readouterr().out


def test_report_prints_kit_beside_measured(capsys):
    assert report.main(["fcs"]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if "mismatch constants used" in line)
    with capsys.disabled():
        print(f"\nsizing mismatch: {line.strip()}")
    assert "A_VT NMOS 6.77 mV um, PMOS 4.77 mV um" in line
    assert "delvto 7 and 4.5 mV um, factuo 0.5 and 0.4 % um, dW 3 and 3 nm, dL 3 and 3 nm, drawn once an instance" in line


# Terms of the sizing, by hand

def test_current_factor_term_by_hand(tables, kit):
    sigma = fcs.random_imbalance(tables, FcsSizes(), "tt", IB, (0.0, 0.0), only(kit, "current_factor"))

    # Hand figures: 0.005 um over sqrt(40 x 2) for both units, t = 1/4
    nmos = 0.005 / math.sqrt(80) * math.sqrt(1 / 4 + 1 / 2)
    pmos = 0.004 / math.sqrt(80) * math.sqrt(1 / 8 + 0.875 ** 2 / 14 + 0.125 ** 2 / 4)
    print(f"sizing mismatch: current factor alone, tail imbalance {100 * sigma:.4f} % a sigma, "
          f"hand {100 * math.hypot(nmos, pmos):.4f} %")
    assert sigma == pytest.approx(math.hypot(nmos, pmos), rel=1e-9)


def test_width_term_by_hand(tables, kit):
    sigma = fcs.random_imbalance(tables, FcsSizes(), "tt", IB, (0.0, 0.0), only(kit, "width"))

    # Hand figures: 3 nm over 40 um for both units
    nmos = 3e-9 / 40e-6 * math.sqrt(1 / 4 + 1 / 2)
    pmos = 3e-9 / 40e-6 * math.sqrt(1 / 8 + 0.875 ** 2 / 14 + 0.125 ** 2 / 4)
    print(f"sizing mismatch: width alone, tail imbalance {100 * sigma:.5f} % a sigma, "
          f"hand {100 * math.hypot(nmos, pmos):.5f} %")
    assert sigma == pytest.approx(math.hypot(nmos, pmos), rel=1e-9)


@pytest.mark.parametrize("kind, size, current", [
    ("nmos", Size(20.0, 2.0), 2.5e-6), ("pmos", Size(40.0, 2.0), 0.625e-6),
    ("pmos", Size(12.0, 0.8), 50e-6), ("pmos", Size(11.0, 0.5), 20e-6)])
def test_length_term_against_one_over_length(tables, kit, kind, size, current):
    sigma = fcs.current_sigma(tables, kind, "tt", size, current, 0.0, only(kit, "length"))
    simple = 3e-9 / (size.l * 1e-6)
    print(f"sizing mismatch: {kind} {size.w:g}/{size.l:g} um at {current * 1e6:g} uA, length term "
          f"{100 * sigma:.3f} %, dL / L {100 * simple:.3f} %, ratio {sigma / simple:.2f}")
    assert 0.2 < sigma / simple < 2.5


def test_group_term_falls_as_one_over_root_n(tables):
    unit = Size(10.0, 2.0)
    one = fcs.current_sigma(tables, "nmos", "tt", unit, 5e-6, 7e-3)
    ten = fcs.current_sigma(tables, "nmos", "tt", unit, 50e-6, 7e-3, units=10)
    assert ten == pytest.approx(one / math.sqrt(10), rel=1e-9)


def test_length_off_the_tables_fails(tables):
    with pytest.raises(ValueError, match="length 0.6 um is not a length of the tables"):
        fcs.current_sigma(tables, "nmos", "tt", Size(20.0, 0.6), 2.5e-6, 7e-3)


def test_sizing_counts_more_than_the_threshold(tables, kit):
    sizes, sense = FcsSizes(), cmfb.SenseSizes()
    constants = report.design_constants()
    threshold = only(kit)
    for ib in fcs.IB_POINTS:
        with_kit = fcs.random_imbalance(tables, sizes, "tt", ib, constants, kit)
        alone = fcs.random_imbalance(tables, sizes, "tt", ib, constants, threshold)
        print(f"sizing mismatch: tt, {ib * 1e6:g} uA, tail imbalance {100 * with_kit:.3f} % a sigma, "
              f"{100 * alone:.3f} % from the threshold alone")
        assert alone < with_kit < 1.1 * alone
    level = cmfb.level_sigma(tables, sizes, sense, "tt", 3.3, constants, kit)
    alone = cmfb.level_sigma(tables, sizes, sense, "tt", 3.3, constants, threshold)
    print(f"sizing mismatch: steering source level {level * 1e3:.2f} mV a sigma, {alone * 1e3:.2f} mV from "
          "the threshold alone")
    assert alone < level


# Second simulation: gate voltage of the sense load and the steering device, each diode its own instance

def ngspice(folder, name, text):
    """Run one deck in folder and return {printed name: value}; fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT_MODELS / "osdi"))
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder / name}.sp: ngspice took over {TIMEOUT_S} s") from None
    values = {}
    for line in result.stdout.splitlines():
        match = NUMBER.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0 or not values:
        raise RuntimeError(f"{folder / name}.sp: ngspice exit {result.returncode}, {len(values)} values:\n"
                           f"{(result.stdout + result.stderr)[-1500:]}")
    return values


def printed(values, names, where):
    """Return the values of names, failing on any that ngspice did not print."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise RuntimeError(f"{where}: ngspice printed no {missing[0]} ({len(missing)} of {len(names)} missing)")
    return [values[name.lower()] for name in names]


def diode_device(name):
    """Return the netlist Device, the sizing Size and the current of one diode case."""
    ddga, sense = from_sizing(), cmfb.SenseSizes()
    if name == "sense load":
        return ddga.amplifier.load, sense.load, sense.tail_current
    return ddga.fcs.steering, FcsSizes().steering, fcs.IB_POINTS[-1] * FcsSizes().trim_fraction


@pytest.mark.parametrize("name", ["sense load", "steering device"])
def test_gate_voltage_sigma_against_monte_carlo(tmp_path, tables, kit, name):
    device, size, current = diode_device(name)
    lines = [f"* {name} diodes", f".lib {KIT_MODELS}/models/cornerMOShv.lib mos_tt_mismatch", ".option seed=1",
             ".temp 27", "Vdd vdd 0 3.3"]
    for index in range(DIODE_SAMPLES):
        lines += [device.line(f"D{index}", f"g{index}", f"g{index}", "vdd", "vdd"), f"I{index} g{index} 0 {current:g}"]
    names = [f"v(g{index})" for index in range(DIODE_SAMPLES)]
    lines += [".control", "op"] + [f"print {probe}" for probe in names] + [".endc", ".end"]
    gates = printed(ngspice(tmp_path, "diodes", "\n".join(lines) + "\n"), names, name)
    measured = statistics.stdev(gates)

    # Sizing figures with the kit's threshold constant, with and without the other terms
    point = tables.point("pmos", "tt", size.w, size.l, current)
    predicted = fcs.current_sigma(tables, "pmos", "tt", size, current, kit.pmos.threshold, kit) / point.gm_id
    alone = kit.pmos.threshold / math.sqrt(size.w * size.l)
    print(f"sizing mismatch: {DIODE_SAMPLES} {name} diodes {size.w:g}/{size.l:g} um at {current * 1e6:g} uA, "
          f"sigma of VGS {measured * 1e3:.3f} mV in ngspice, sizing {predicted * 1e3:.3f} mV, "
          f"{alone * 1e3:.3f} mV from the threshold alone")
    assert measured == pytest.approx(predicted, rel=TOLERANCE)


# Second simulation: one cell's mirror groups, each unit its own instance

def mirror_lines(lines):
    """Return the device lines of the mirror groups; fail when a group is missing."""
    kept = [line for line in lines if line.startswith("X") and line.split()[0].rstrip("0123456789") in MIRROR_GROUPS]
    found = {line.split()[0].rstrip("0123456789") for line in kept}
    missing = [group for group in MIRROR_GROUPS if group not in found]
    if missing:
        raise ValueError(f"mirror lines: no {', '.join(missing)} in the cell's lines")
    return kept


def drain_voltages(point, vdd):
    """Return the drain voltages of the NMOS tail, the PMOS tail and the trim source in cell A.

    The PSP model prints a PMOS device's VDS in its own sign convention, so each magnitude is taken
    from its source rail.
    """
    return {"ntail": abs(point.device("A", "XNTAIL1", "vds")),
            "ptail": vdd - abs(point.device("A", "XPTAIL1", "vds")),
            "steer": vdd - abs(point.device("A", "XPTRIM1", "vds"))}


def mirror_deck(lines, seed, drains, vdd, vcm, ib):
    """Return the deck of the mirror groups at one seed, with the tail and trim drains held."""
    devices = [line.split()[0] for line in lines]
    names = ["i(vntail)", "i(vptail)", "i(vsteer)", "v(pdiode)"]
    names += [f"@n.{device.lower()}.n{line.split()[5]}[ids]" for device, line in zip(devices, lines)]
    text = [f"* FCS mirror groups, seed {seed}",
            f".lib {KIT_MODELS}/models/cornerMOShv.lib mos_tt_mismatch",
            f".option seed={seed}",
            ".temp 27",
            f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vcm vcm 0 {vcm:g}", f"Ib vdd ib {ib:g}",
            f"Vntail ntail 0 {drains['ntail']:.6f}",
            f"Vptail ptail 0 {drains['ptail']:.6f}",
            f"Vsteer steer 0 {drains['steer']:.6f}",
            *lines,
            ".control", "op", *[f"print {name}" for name in names], ".endc", ".end"]
    return "\n".join(text) + "\n", names


def run_seed(folder, lines, seed, drains, vdd, vcm, ib):
    """Run one seed; return the group currents and {device: current}, every current a magnitude."""
    text, names = mirror_deck(lines, seed, drains, vdd, vcm, ib)
    values = printed(ngspice(Path(folder) / f"seed{seed}", "mirrors", text), names, f"seed {seed}")
    ntail, ptail, trim = -values[0], values[1], values[2]
    if not min(ntail, ptail, trim) > 0:
        raise RuntimeError(f"seed {seed}: a tail or trim current flows the wrong way ({ntail}, {ptail}, {trim})")
    devices = {line.split()[0]: abs(value) for line, value in zip(lines, values[4:])}
    return {"ntail": ntail, "ptail": ptail, "trim": trim, "pdiode": values[3], "devices": devices}


def imbalance(sample, ib):
    """Return (PMOS tail + trim at f = 1/2 - NMOS tail) / 2 IB, as the sizing defines it."""
    return (sample["ptail"] + sample["trim"] / 2 - sample["ntail"]) / (2 * ib)


def unit_sigma(samples, groups):
    """Return the pooled relative sigma of one unit's current within its group, and the degrees of freedom."""
    squares, freedom = 0.0, 0
    for sample in samples:
        for group in groups:
            currents = [value for name, value in sample["devices"].items() if name.rstrip("0123456789") == group]
            mean = statistics.fmean(currents)
            squares += sum((value / mean - 1) ** 2 for value in currents)
            freedom += len(currents) - 1
    return math.sqrt(squares / freedom), freedom


@pytest.fixture(scope="module")
def monte_carlo(tmp_path_factory):
    """Run one cell's mirror groups at tt and IB = 5 uA over the seeds; return (samples, drains)."""
    vdd, vcm = 3.3, 1.65
    point = run(point_setting("tt", "5 uA"))
    drains = drain_voltages(point, vdd)
    print(f"sizing mismatch: DDGA at tt and 5 uA, cell A drains: NMOS tail {drains['ntail']:.4f} V, "
          f"PMOS tail {drains['ptail']:.4f} V, trim source {drains['steer']:.4f} V, f {point.fraction('A'):.3f}")
    lines = mirror_lines(fcs_lines(from_sizing().fcs))
    folder = tmp_path_factory.mktemp("mirrors")
    print(f"sizing mismatch: {len(SEEDS)} seeds of {len(lines)} mirror instances, {JOBS} runs at a time")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        samples = list(pool.map(lambda seed: run_seed(folder, lines, seed, drains, vdd, vcm, IB), SEEDS))
    return samples, drains


def test_mirror_lines_need_every_group():
    lines = [line for line in fcs_lines(from_sizing().fcs) if not line.startswith("XNTAIL")]
    with pytest.raises(ValueError, match="no XNTAIL"):
        mirror_lines(lines)


def test_failed_run_fails(tmp_path):
    lines = mirror_lines(fcs_lines(from_sizing().fcs))
    garbled = [line.replace("sg13_hv_nmos", "nosuch_nmos") for line in lines]
    drains = {"ntail": 0.82, "ptail": 2.27, "steer": 2.82}
    with pytest.raises(RuntimeError, match=r"seed1/mirrors\.sp: ngspice exit [1-9]"):
        run_seed(tmp_path, garbled, 1, drains, 3.3, 1.65, IB)


def test_missing_probe_fails():
    with pytest.raises(RuntimeError, match=r"seed 1: ngspice printed no i\(vptail\)"):
        printed({"i(vntail)": -1e-5}, ["i(vntail)", "i(vptail)"], "seed 1")


def test_tail_imbalance_against_monte_carlo(monte_carlo, tables, kit):
    samples, _ = monte_carlo
    values = [imbalance(sample, IB) for sample in samples]
    mean, measured = statistics.fmean(values), statistics.stdev(values)
    sizes = FcsSizes()
    predicted = fcs.random_imbalance(tables, sizes, "tt", IB, report.design_constants(), kit)
    with_kit_threshold = fcs.random_imbalance(tables, sizes, "tt", IB, (kit.nmos.threshold, kit.pmos.threshold), kit)
    print(f"sizing mismatch: tail imbalance at tt and 5 uA over {len(values)} seeds, mean {100 * mean:+.3f} %, "
          f"sigma {100 * measured:.3f} % (sampling error about {100 / math.sqrt(2 * (len(values) - 1)):.0f} %); "
          f"sizing {100 * predicted:.3f} % with the constants used, {100 * with_kit_threshold:.3f} % with the "
          f"kit's delvto; ratio {measured / predicted:.3f}")
    assert measured == pytest.approx(predicted, rel=TOLERANCE)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_unit_sigma_against_monte_carlo(monte_carlo, tables, kit, kind):
    samples, drains = monte_carlo
    measured, freedom = unit_sigma(samples, UNIT_GROUPS[kind])
    sizes = FcsSizes()
    unit = sizes.nmos_unit if kind == "nmos" else sizes.pmos_unit
    current = IB / (sizes.bias_diode_units if kind == "nmos" else sizes.pmos_diode_units)
    predicted = fcs.current_sigma(tables, kind, "tt", unit, current, kit.device(kind).threshold, kit)
    print(f"sizing mismatch: {kind} unit {unit.w:g}/{unit.l:g} um at {current * 1e6:g} uA, current sigma "
          f"{100 * measured:.3f} % over {freedom} degrees of freedom, sizing {100 * predicted:.3f} % with the "
          f"kit's delvto")
    assert measured == pytest.approx(predicted, rel=UNIT_TOLERANCE)


def test_diode_node_against_the_operating_point(monte_carlo, tables):
    samples, _ = monte_carlo
    level = statistics.fmean(sample["pdiode"] for sample in samples)
    diode = tables.point("pmos", "tt", 40.0 * 8, 2.0, IB)
    print(f"sizing mismatch: PMOS diode node {level:.4f} V over the seeds, {3.3 - diode.vgs:.4f} V from the tables")
    assert level == pytest.approx(3.3 - diode.vgs, abs=0.01)

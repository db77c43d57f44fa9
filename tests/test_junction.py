"""Junction capacitance hand sum tests"""

import re
import subprocess

import pytest

from grismo.sizing import junction
from grismo.sizing.tables import DEVICES, KIT_MODELS

# Devices against ngspice: kind, total width in um, fingers
POINTS = [("pmos", 40.0, 8), ("pmos", 5.0, 1), ("nmos", 8.0, 2), ("nmos", 14.0, 4), ("nmos", 12.0, 3)]

# Agreement with the model's own figure; the odd-finger formula on an even device is 10 % off
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Return {(kind, width, fingers): cjd in F} from one ngspice op at the junctions' reference temperature."""
    folder = tmp_path_factory.mktemp("junction")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {KIT_MODELS / 'osdi' / 'psp103.osdi'}\n")
    lines = ["* drain junctions at zero bias", f".lib {KIT_MODELS / 'models' / 'cornerMOShv.lib'} mos_tt", ".temp 21",
             "Vtop top 0 3.3"]
    probes = []
    for index, (kind, width, fingers) in enumerate(POINTS):
        node = "top" if kind == "pmos" else "0"
        lines.append(f"X{index} {node} {node} {node} {node} {DEVICES[kind]} w={width:g}u l=0.5u ng={fingers}")
        probes.append(f"@n.x{index}.n{DEVICES[kind]}[cjd]")
    lines += [".control", "op", *[f"print {probe}" for probe in probes], ".endc", ".end"]
    (folder / "junction.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [probe for probe in probes if probe.lower() not in values]
    assert not missing, f"ngspice gave no {missing}: {result.stdout[-800:]}{result.stderr[-800:]}"
    return {point: values[probe.lower()] for point, probe in zip(POINTS, probes)}


@pytest.mark.parametrize("point", POINTS, ids=[f"{kind}_{width:g}_ng{fingers}" for kind, width, fingers in POINTS])
def test_hand_sum_against_the_model(simulated, point):
    kind, width, fingers = point
    hand = junction.drain_capacitance(junction.read_kit(kind), width * 1e-6, fingers)
    print(f"junction: {kind} {width:g} um ng={fingers}: hand {hand * 1e15:.3f} fF, model {simulated[point] * 1e15:.3f} fF")
    assert hand == pytest.approx(simulated[point], rel=TOLERANCE)


def test_single_fingers_carry_more_than_one_device():
    pmos = junction.read_kit("pmos")
    drawn, split = junction.both_ways(pmos, 40e-6, 8)
    print(f"junction: 40/0.5 um PMOS, ng=8 {drawn * 1e15:.2f} fF, eight single fingers {split * 1e15:.2f} fF")
    assert 1.5 < split / drawn < 2.5


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(junction.KitError, match="No such file"):
        junction.read_kit("nmos", parameters=tmp_path / "none.lib")


def test_garbled_card_fails(tmp_path):
    card = tmp_path / "parm.lib"
    card.write_text(".model sg13g2_hv_nmos_psp psp103va type = +1\n+ cjorbot = 'garbled'\n")
    with pytest.raises(junction.KitError, match="no cjorbot"):
        junction.read_kit("nmos", parameters=card)


def test_unknown_kind_fails():
    with pytest.raises(junction.KitError, match="nokit"):
        junction.read_kit("nokit")

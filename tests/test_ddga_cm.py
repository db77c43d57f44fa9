"""DDGA common-mode benches against operating points"""

import importlib.util
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches import BenchError, run_deck
from grismo.ddga.operating import Setting, loop_resistor, run

JOBS = max(1, int(os.environ.get("JOBS", os.cpu_count() or 2)))
ROOT = Path(__file__).resolve().parents[1]
OVERSHOOT_TOLERANCE = 0.25

# Wiring on cmfb that lowers the margin until the step shows overshoot (design review, finding 23)
EXTRA_LINE_CAPACITANCE = "0.2p"
POINTS = [(corner, ib) for corner in ("tt", "ff_cold", "ss_hot") for ib in (5e-6, 20e-6, 80e-6)]
IDS = [f"{corner}-{ib * 1e6:g}uA" for corner, ib in POINTS]


def loop_error(corner, ib):
    """Return the z common-mode error that the loop leaves, from operating points of the schematic.

    The systematic current is what both cells push into the z pins with the z pins held at vcm and
    the steering gates equal. The loop transconductance at one z pin is the sense gain times the
    steering pair's differential gm of one cell, both from the devices' gm with the loop closed.
    """
    held = run(Setting(corner=corner, iba=ib, ibb=ib, ibc=ib, ibd=ib, mode="held", equal_gates=True))
    closed = run(Setting(corner=corner, iba=ib, ibb=ib, ibc=ib, ibd=ib, resistor=loop_resistor(ib)))
    current = (held.values["i(vmzp)"] + held.values["i(vmzn)"]) / 2
    gain = closed.device("CM", "XSENSEVCMP", "gm") / closed.device("CM", "XLOADCMFB", "gm")
    tail, dump = (closed.device("A", name, "gm") for name in ("XSTEERTAIL", "XSTEERDUMP"))
    steering = tail * dump / (tail + dump)
    return current / (gain * steering), current, gain * steering


@pytest.fixture(scope="module")
def cm_points():
    """Run the cm bench and the operating points of the hand figure at every point."""
    def one(point):
        corner, ib = point
        return run_deck("cm", corner=corner, params={"ib": ib}), loop_error(corner, ib)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(POINTS, pool.map(one, POINTS)))


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_cm_error_against_the_loop_transconductance(cm_points, point):
    bench, (predicted, current, transconductance) = cm_points[point]
    measured = bench["cm_error_zero_mv"][0] * 1e-3
    ratio = measured / predicted
    print(f"ddga cm: {point[0]}, {point[1] * 1e6:g} uA: error at vd = 0 {measured * 1e3:+.3f} mV;"
          f" systematic current {current * 1e9:+.2f} nA over {transconductance * 1e6:.1f} uS"
          f" gives {predicted * 1e3:+.3f} mV, ratio {ratio:.3f}")
    assert 0.5 < ratio < 2.0


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_cm_bench_keeps_the_differential_mode_in_range(cm_points, point):
    swing = cm_points[point][0]["z_swing_v"][0]
    print(f"ddga cm: {point}: abs(v(zp) - v(zn)) at most {swing * 1e3:.1f} mV")
    assert 0.05 < swing < 0.3


def test_cm_bench_fails_past_the_swing_guard():
    # A resistor 20 times too large lets the differential mode reach about 2 V
    with pytest.raises(BenchError, match="past 0.3 V"):
        run_deck("cm", params={"ib": 20e-6},
                 edits=[("Rz zp zn {ib < 10u ? 10.57k : (ib < 40u ? 4k : 1.74k)}", "Rz zp zn 80k")])


def test_cm_bench_resistor_matches_the_sizing():
    for ib, resistor in ((5e-6, 10.57e3), (20e-6, 4e3), (80e-6, 1.74e3)):
        print(f"ddga cm: resistor at {ib * 1e6:g} uA {resistor:g} Ohm, 1 / gm {loop_resistor(ib):g} Ohm")
        assert loop_resistor(ib) == pytest.approx(resistor, rel=0.005)


def test_signed_error_is_the_error_of_largest_magnitude():
    bench = run_deck("cm", params={"ib": 20e-6}, seed=5)
    print(f"ddga cm: seed 5: error {bench['cm_error_mv'][0]:.3f} mV, signed {bench['cm_error_signed_mv'][0]:+.3f} mV")
    assert abs(bench["cm_error_signed_mv"][0]) == pytest.approx(bench["cm_error_mv"][0], rel=1e-6)


# Step response

def two_pole_overshoot(phase_margin):
    """Return the step overshoot in % of a two-pole loop with the given phase margin in degrees."""
    def margin(damping):
        root = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
        return math.degrees(math.atan(2 * damping / root))

    low, high = 0.01, 0.99
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < phase_margin else (low, middle)
    damping = (low + high) / 2
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def test_two_pole_overshoot_by_hand():
    # A damping of 0.5 gives 51.8 degrees and 16.3 % overshoot; 0.707 gives 65.5 degrees and 4.3 %
    assert two_pole_overshoot(51.83) == pytest.approx(16.3, abs=0.1)
    assert two_pole_overshoot(65.53) == pytest.approx(4.32, abs=0.05)


def test_step_overshoot_is_near_zero_at_the_design_margin():
    bench = run_deck("cmstep", params={"ib": 80e-6})
    print(f"ddga cm: step of {bench['cm_step_mv'][0]:.3f} mV at 80 uA, overshoot {bench['cm_overshoot_pct'][0]:.3f} %")
    assert bench["cm_overshoot_pct"][0] < 1.0


def load_cmloop():
    """Import benches/cmloop.py, which is a script outside the package."""
    spec = importlib.util.spec_from_file_location("cmloop", ROOT / "benches" / "cmloop.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["cmloop"] = module
    spec.loader.exec_module(module)
    return module


@pytest.mark.xfail(strict=True, reason="listed miss (grismo:cell:ddga): with the 14/0.5 um steering pair and 0.2 pF"
                   " added on cmfb, the probed margin is 62.86 degrees and the step overshoots 8.21 % against the"
                   " 6.39 % of a two-pole loop, 28 % over it, past the 25 % of the comparison")
def test_step_overshoot_against_the_probed_loop(tmp_path):
    # Add the wiring on cmfb inside the DDGA, then probe the loop and step the common mode
    text = (ROOT / "cells" / "ddga.spice").read_text()
    assert text.count(".ends ddga") == 1
    loaded = text.replace(".ends ddga", f"Cwire cmfb 0 {EXTRA_LINE_CAPACITANCE}\n.ends ddga")
    (tmp_path / "ddga.spice").write_text(loaded)
    (tmp_path / "fcs_a.spice").write_text((ROOT / "cells" / "fcs_a.spice").read_text())
    loop = load_cmloop().loop_at_corner(loaded, "tt", 80e-6)
    step = run_deck("cmstep", params={"ib": 80e-6}, folder=tmp_path)
    predicted = two_pole_overshoot(loop.phase_margin)
    measured = step["cm_overshoot_pct"][0]
    print(f"ddga cm: {EXTRA_LINE_CAPACITANCE}F on cmfb at tt, 80 uA: probed margin {loop.phase_margin:.2f} degrees,"
          f" two-pole overshoot {predicted:.2f} %, step overshoot {measured:.2f} %")
    assert measured == pytest.approx(predicted, rel=OVERSHOOT_TOLERANCE)

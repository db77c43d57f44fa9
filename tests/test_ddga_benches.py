"""DDGA benches against operating points"""

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from benches import BenchError, run_deck
from grismo.ddga.operating import Setting, run

JOBS = max(1, int(os.environ.get("JOBS", os.cpu_count() or 2)))
GM_TOLERANCE = 0.05
O_CURRENT_TOLERANCE = 0.10
FLAT_BAND_TOLERANCE = 0.01
VCM_PIN_LIMIT_NA = 1000.0
SUPPLY_TOLERANCE = 0.02
W_LEVEL_TOLERANCE = 1e-4

# The gm bench at tt on the schematic, run once at its old tolerances (reltol=1e-7, abstol=1e-15,
# vntol=1e-10, a 0.5 mV step from -50 to +50 mV) with the configuration's KLU, on the schematic of
# commit 4c88bfb (40/2 um NMOS units). Its figures hold within 0.1 %, and flatness within 0.1 percentage
# points.
OLD_TOLERANCE_FIGURES = {"gm_5_us": 97.6918, "gm_80_us": 574.34, "tuning_ratio": 5.8791, "gm_20_us": 252.326,
                         "flatness_pct": 5.43042}
RELATIVE_BOUND = 0.001
FLATNESS_BOUND_PP = 0.1


def device_lines(name, path, model, quantity, figure):
    """Return control lines that print one device figure of the current operating point."""
    return [f"let {name} = @n.{path}.n{model}[{quantity}]", f"echo {figure} = $&{name}"]


# gm bench

def pair_gm_lines(ib, tag):
    """Return control lines that set IBA = IBB = ib, run op, and print gN and gP of cell A."""
    return [f"alter iiba dc = {ib}", f"alter iibb dc = {ib}", "op",
            *device_lines(f"gn_{tag}", "xdut.xa.xm1", "sg13_hv_nmos", "gm", f"gn_{tag}_s"),
            *device_lines(f"gp_{tag}", "xdut.xa.xm3", "sg13_hv_pmos", "gm", f"gp_{tag}_s")]


@pytest.fixture(scope="module")
def gm_bench():
    extra = pair_gm_lines("5u", "5") + pair_gm_lines("80u", "80")
    return run_deck("gm", extra=extra)


@pytest.mark.parametrize("ib", ["5", "80"])
def test_gm_against_the_pair_devices(gm_bench, ib):
    measured = gm_bench[f"gm_{ib}_us"][0] * 1e-6
    expected = (gm_bench[f"gn_{ib}_s"][0] + gm_bench[f"gp_{ib}_s"][0]) / 2
    print(f"ddga bench: gm at {ib} uA {measured * 1e6:.2f} uS, (gN + gP) / 2 {expected * 1e6:.2f} uS")
    assert measured == pytest.approx(expected, rel=GM_TOLERANCE)


def test_gm_ratio_is_the_two_gm_figures(gm_bench):
    ratio = gm_bench["gm_80_us"][0] / gm_bench["gm_5_us"][0]
    assert gm_bench["tuning_ratio"][0] == pytest.approx(ratio, rel=1e-4)


def departures(figures, reference):
    """Return (name, value, reference) of each figure past its bound from the reference, or missing."""
    found = []
    for name, expected in reference.items():
        values = figures.get(name, [])
        if len(values) != 1:
            found.append((name, values, expected))
            continue
        value = values[0]
        if name == "flatness_pct":
            within = abs(value - expected) <= FLATNESS_BOUND_PP
        else:
            within = abs(value - expected) <= RELATIVE_BOUND * abs(expected)
        if not within:
            found.append((name, value, expected))
    return found


def test_gm_figures_hold_against_the_old_tolerances(gm_bench):
    for name, expected in OLD_TOLERANCE_FIGURES.items():
        print(f"ddga bench: {name} {gm_bench[name][0]} against {expected} at the old tolerances")
    assert departures(gm_bench, OLD_TOLERANCE_FIGURES) == []


@pytest.mark.parametrize("name", sorted(OLD_TOLERANCE_FIGURES))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_departure_just_past_the_bound_is_found(name, sign):
    expected = OLD_TOLERANCE_FIGURES[name]
    if name == "flatness_pct":
        inside, outside = expected + sign * 0.09, expected + sign * 0.11
    else:
        inside, outside = expected * (1 + sign * 0.0009), expected * (1 + sign * 0.0011)
    assert departures({**{key: [value] for key, value in OLD_TOLERANCE_FIGURES.items()}, name: [inside]},
                      OLD_TOLERANCE_FIGURES) == []
    assert departures({**{key: [value] for key, value in OLD_TOLERANCE_FIGURES.items()}, name: [outside]},
                      OLD_TOLERANCE_FIGURES) == [(name, outside, expected)]


@pytest.mark.parametrize("values", [[], [97.452, 97.452], [float("nan")]], ids=["missing", "twice", "nan"])
def test_missing_or_garbled_gm_figure_departs(values):
    figures = {**{key: [value] for key, value in OLD_TOLERANCE_FIGURES.items()}, "gm_5_us": values}
    assert [name for name, *_ in departures(figures, OLD_TOLERANCE_FIGURES)] == ["gm_5_us"]


def test_cmfb_follows_iba_in_the_gm_bench(gm_bench):
    # Hold zp and zn at vcm instead, which opens the loop (design review, finding 3)
    held = run_deck("gm", edits=[("Vmz zp zn 0", "Vmz zp cm 0\nVmzn zn cm 0")])
    moved = abs(gm_bench["cmfb_80_v"][0] - gm_bench["cmfb_5_v"][0])
    moved_held = abs(held["cmfb_80_v"][0] - held["cmfb_5_v"][0])
    print(f"ddga bench: cmfb moves {moved * 1e3:.3f} mV from 5 to 80 uA with the loop closed,"
          f" {moved_held * 1e3:.3f} mV with zp and zn held")
    assert moved > 10 * moved_held
    assert moved > 1e-3


# beta bench

def cell_c_lines():
    """Return control lines that print gN and gP of cell C of the beta instance at the operating point."""
    return ["op", *device_lines("gn_c", "xbeta.xc.xm1", "sg13_hv_nmos", "gm", "gn_c_s"),
            *device_lines("gp_c", "xbeta.xc.xm3", "sg13_hv_pmos", "gm", "gp_c_s")]


# Read the beta row's vz at 100 kHz from the deck's AC run
FORCED_VZ = ["let vz_forced_mag = mag(v(zp_b))", "meas ac vz_forced_100k find vz_forced_mag at=100k",
             "echo vz_forced = $&vz_forced_100k"]


@pytest.fixture(scope="module")
def beta_benches():
    """Run the beta bench as it is, without o's DC return, and with IBA = IBB of the beta row at 80 uA."""
    runs = {
        "bench": dict(extra=cell_c_lines()),
        "open o": dict(edits=[("Vmo_b o_b cm 0", "* o left open"),
                              ("let o_current = -i(vmo_b)", "let o_current = 0 * v(zp_b)")]),
        "beta row at 80 uA": dict(edits=[("Iiba_b vdd iba_b 20u", "Iiba_b vdd iba_b 80u"),
                                         ("Iibb_b vdd ibb_b 20u", "Iibb_b vdd ibb_b 80u")],
                                  extra=FORCED_VZ),
        "beta row at 5 uA": dict(edits=[("Iiba_b vdd iba_b 20u", "Iiba_b vdd iba_b 5u"),
                                        ("Iibb_b vdd ibb_b 20u", "Iibb_b vdd ibb_b 5u")],
                                 extra=FORCED_VZ),
    }
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = pool.map(lambda options: run_deck("beta", **options), runs.values())
    return dict(zip(runs, results))


def test_o_current_is_plus_gmc_vz(beta_benches):
    bench = beta_benches["bench"]
    expected = (bench["gn_c_s"][0] + bench["gp_c_s"][0]) / 2
    measured = bench["o_gm_us"][0] * 1e-6
    print(f"ddga bench: current into o over vz {measured * 1e6:+.2f} uS, +gmC {expected * 1e6:.2f} uS")
    assert measured > 0
    assert measured == pytest.approx(expected, rel=O_CURRENT_TOLERANCE)


def test_beta_is_flat_from_1_khz_with_o_returned(beta_benches):
    bench, open_o = beta_benches["bench"], beta_benches["open o"]
    print(f"ddga bench: vw / vz {bench['beta_1k'][0]:.5f} at 1 kHz, {bench['beta'][0]:.5f} at 100 kHz;"
          f" with o open {open_o['beta_1k'][0]:.5f} and {open_o['beta'][0]:.5f}")
    assert bench["beta_1k"][0] == pytest.approx(bench["beta"][0], rel=FLAT_BAND_TOLERANCE)
    assert open_o["beta_1k"][0] != pytest.approx(open_o["beta"][0], rel=FLAT_BAND_TOLERANCE)


def test_beta_is_positive(beta_benches):
    phase = beta_benches["bench"]["phase_deg"][0]
    print(f"ddga bench: phase of vw / vz at 100 kHz {phase:+.3f} degrees")
    assert abs(phase) < 5


def test_vcm_pin_carries_no_current_in_the_beta_bench(beta_benches):
    current = beta_benches["bench"]["vcm_pin_na"][0]
    print(f"ddga bench: current at the vcm pin {current:.3g} nA")
    assert current < VCM_PIN_LIMIT_NA


def test_beta_ab_bias_reads_a_measured_vz(beta_benches):
    bench = run_deck("beta_bias")
    low, high = bench["vz_ab_5_mv"][0], bench["vz_ab_80_mv"][0]
    forced_low = beta_benches["beta row at 5 uA"]["vz_forced"][0]
    forced_high = beta_benches["beta row at 80 uA"]["vz_forced"][0]
    print(f"ddga bench: beta_ab_bias vz {low:.4f} mV at 5 uA and {high:.4f} mV at 80 uA;"
          f" the beta row's forced vz {forced_low:.6f} and {forced_high:.6f} V")
    assert abs(high / low - 1) > 0.10
    assert abs(forced_high / forced_low - 1) < 0.001


# w level bench

# Start at the reverse setting and alter to IBA = IBB = 80 uA, IBC = IBD = 5 uA
W_REVERSED = [("Iiba vdd iba 80u", "Iiba vdd iba 5u"), ("Iibb vdd ibb 80u", "Iibb vdd ibb 5u"),
              ("Iibc vdd ibc 5u", "Iibc vdd ibc 80u"), ("Iibd vdd ibd 5u", "Iibd vdd ibd 80u"),
              ("alter iiba dc = 5u", "alter iiba dc = 80u"), ("alter iibb dc = 5u", "alter iibb dc = 80u"),
              ("alter iibc dc = 80u", "alter iibc dc = 5u"), ("alter iibd dc = 80u", "alter iibd dc = 5u")]


@pytest.fixture(scope="module")
def w_levels():
    """Run the w level bench as it is and with its two settings in the other order."""
    with ThreadPoolExecutor(max_workers=min(JOBS, 2)) as pool:
        ahead, reversed_order = pool.map(lambda edits: run_deck("w_level", edits=edits), [(), W_REVERSED])
    return ahead, reversed_order


def test_w_offset_is_the_larger_setting_in_either_order(w_levels):
    for bench, first_larger in zip(w_levels, (True, False)):
        first, second = bench["w_offset_ab_mv"][0], bench["w_offset_cd_mv"][0]
        print(f"ddga bench: w level {first:.4f} mV, then {second:.4f} mV, judged {bench['w_offset_mv'][0]:.4f} mV")
        assert (first > second) == first_larger
        assert bench["w_offset_mv"] == [max(first, second)]


def test_w_offset_does_not_depend_on_the_order(w_levels):
    ahead, reversed_order = w_levels
    assert ahead["w_offset_mv"][0] == pytest.approx(reversed_order["w_offset_mv"][0], rel=W_LEVEL_TOLERANCE)


# supply bench

def test_supply_against_the_branch_currents():
    bench = run_deck("supply", params={"ib": 20e-6})["idd_ua"][0] * 1e-6
    point = run(Setting(resistor=4e3))

    # Sum the devices whose source is on vdd and the five bias sources
    total = 20e-6 * 4 + 40e-6
    for (letter, name), _ in point.saturation().items():
        if name.startswith(("XPDIODE", "XPTAIL", "XPTRIM", "XLOAD")):
            total += abs(point.device(letter, name, "ids"))
    print(f"ddga bench: supply {bench * 1e6:.2f} uA, branch currents {total * 1e6:.2f} uA")
    assert bench == pytest.approx(total, rel=SUPPLY_TOLERANCE)


# Harness

def test_edit_of_a_missing_line_fails():
    with pytest.raises(BenchError, match="not once"):
        run_deck("supply", params={"ib": 20e-6}, edits=[("Vnone x 0 0", "")])

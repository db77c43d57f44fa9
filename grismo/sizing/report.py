"""Sizing report"""

import math
import sys
from dataclasses import dataclass, field

from grismo.sizing import cmfb, fcs
from grismo.sizing.device import TableError, Tables
from grismo.sizing.fcs import IB_POINTS, INPUT_SWING

# Inputs of the saturation survey: differential input and the output swing that goes with it
INPUT_CASES = ((0.0, 0.0), (INPUT_SWING, INPUT_SWING / 2), (-INPUT_SWING, INPUT_SWING / 2))

# Rows of the specification (signoff/ddga.limits.toml) and the check of this report that estimates each
SPEC_CHECKS = {
    "gm_tuning_ratio": "gm_tuning_ratio",
    "beta": "beta, deviation from 1.5",
    "cmfb_phase_margin": "cmfb_phase_margin",
    "cm_error": "cm_error, no mismatch",
    "cm_error_mismatch": "cm_error_mismatch, 3 sigma",
    "a_offset": "a_offset, 3 sigma",
    "supply_current": "supply_current at IB = 20 uA",
    "gm_flatness": "gm_flatness (stretch)",
}

# Rows of the specification that the sizing does not estimate, and why
NOT_ESTIMATED = {
    "beta_mismatch": "beta at 3 sigma of mismatch; the sizing has no mismatch term for beta",
    "vw_bandwidth": "(stretch) the vz-to-vw -3 dB bandwidth; the sizing has no model of the w node's poles",
    "biquad_fn": "(stretch) the biquad's fn against gm / (2 pi C); the sizing has no biquad",
}


def limit_margin(value, limit):
    """Return (margin, share) of a value against a limit written as '>= x', '<= x' or '= x'.

    The margin is in the value's unit and negative past the limit; share is the margin in % of
    abs(x), or None for a limit of 0.
    """
    sign, _, number = limit.partition(" ")
    try:
        bound = float(number)
    except ValueError:
        bound = None
    if sign not in (">=", "<=", "=") or bound is None:
        raise ValueError(f"sizing: the limit {limit!r} is not '>= x', '<= x' or '= x'")
    if sign == ">=":
        margin = value - bound
    elif sign == "<=":
        margin = bound - value
    else:
        margin = 0.0 - abs(value - bound)
    return margin, (100 * margin / abs(bound) if bound else None)


def signed(number):
    """Return a number with its sign and three significant digits, without an exponent."""
    if number == 0:
        return "0"
    return f"{number:+.0f}" if abs(number) >= 999.5 else f"{number:+.3g}"


@dataclass
class Check:
    """One figure against its limit, and against the project's goal where there is one."""

    name: str
    value: float
    unit: str
    limit: str
    passed: bool
    goal: str = ""
    goal_met: bool = True
    where: str = ""

    def __post_init__(self):
        # Refuse a limit that no margin can be read from
        limit_margin(self.value, self.limit)

    @property
    def margin(self):
        """Return (margin, share): how far the value is inside its limit, negative past it."""
        return limit_margin(self.value, self.limit)

    def margin_text(self):
        """Return the margin as printed, in the row's unit and in % of the limit: '+13.4 mV, 27 %'."""
        margin, share = self.margin
        text = f"{signed(margin)} {self.unit}".rstrip()
        if share is not None:
            text += f", {share:.0f} %" if abs(share) >= 9.5 else f", {share:.2g} %"
        return text


@dataclass
class Report:
    """Everything that the sizing prints, and the checks that it judges."""

    lines: list = field(default_factory=list)
    checks: list = field(default_factory=list)

    def say(self, text=""):
        self.lines.append(text)
        print(text)

    def check(self, *args, **kwargs):
        self.checks.append(Check(*args, **kwargs))

    @property
    def failed(self):
        return [check for check in self.checks if not check.passed]


def microamps(current):
    return f"{current * 1e6:g} uA"


def design_constants():
    """Return the mismatch constants used by the sizing: measured, plus one sampling error."""
    constants = fcs.read_constants()
    return tuple((constants[kind][0] + constants[kind][1]) * 1e-3 for kind in ("nmos", "pmos"))


def saturation(tables, sizes, sense, corner, constants):
    """Return {device: (margin, where)}: the least VDS - VDsat over IB, the f range and the inputs."""
    sensed = cmfb.sense_point(tables, sense, corner.name, corner.vdd)
    least = {}

    def keep(device, margin, where):
        if device not in least or margin < least[device][0]:
            least[device] = (margin, where)

    # Lower the margins beside the steering source by 3 sigma of its level
    level = 3 * cmfb.level_sigma(tables, sizes, sense, corner.name, corner.vdd, constants)
    shifted = {"trim source": level, "steer to tail": level, "steer to vss": level}

    for device, margin in sensed.margins.items():
        keep(device, margin, "")
    for ib in IB_POINTS:
        centre = fcs.cell_point(tables, sizes, corner.name, corner.vdd, ib, sensed.cmref)
        spread = 3 * fcs.random_imbalance(tables, sizes, corner.name, ib, constants)
        low, high = fcs.fraction_range(fcs.imbalance(centre), spread, sizes.trim_fraction)
        for fraction in (min(max(low, 0.01), 0.99), min(max(high, 0.01), 0.99)):
            for vd, swing in INPUT_CASES:
                point = fcs.cell_point(tables, sizes, corner.name, corner.vdd, ib, sensed.cmref, fraction,
                                       vd, swing)
                for device, margin in point.margins.items():
                    keep(device, margin - shifted.get(device, 0.0),
                         f"{microamps(ib)}, f {fraction:.3f}, vd {vd * 1e3:+.0f} mV")
    return least


def fcs_report(tables, sizes, sense, constants, report):
    """Print the FCS tables and judge their checks."""
    corners = fcs.corners()
    say = report.say
    t = sizes.trim_fraction

    say("FCS cell devices (W/L in um)")
    say(f"  NMOS pair {sizes.nmos_pair.w:g}/{sizes.nmos_pair.l:g}, PMOS pair {sizes.pmos_pair.w:g}/"
        f"{sizes.pmos_pair.l:g} in its own well on its tail node")
    say(f"  NMOS unit {sizes.nmos_unit.w:g}/{sizes.nmos_unit.l:g}: bias diode {sizes.bias_diode_units}, "
        f"tail {sizes.nmos_tail_units}, flip {sizes.flip_units}")
    say(f"  PMOS unit {sizes.pmos_unit.w:g}/{sizes.pmos_unit.l:g}: diode {sizes.pmos_diode_units}, "
        f"main tail {sizes.pmos_tail_units}, trim {sizes.trim_units} (t = {t:g})")
    cascode = "none" if sizes.cascode is None else f"{sizes.cascode.w:g}/{sizes.cascode.l:g}"
    dump = "none" if sizes.dump_cascode is None else f"{sizes.dump_cascode.w:g}/{sizes.dump_cascode.l:g}"
    say(f"  flip cascode {cascode}, steering pair {sizes.steering.w:g}/{sizes.steering.l:g}, "
        f"dump cascode {dump}")
    say(f"  mismatch constants used: A_VT NMOS {constants[0] * 1e3:.2f} mV um, PMOS {constants[1] * 1e3:.2f} mV um "
        f"(measured plus one sampling error), and from the kit {fcs.read_kit_constants().text()}")
    say()

    # Gm ratio, flatness, gm per supply current and offset
    say("gm and gm flatness (one cell, gm = (gN + gP) / 2); gm/I is one cell's gm over the whole block's "
        "supply current")
    say(f"  {'corner':8} {'gm 5uA':>8} {'gm 20uA':>8} {'gm 80uA':>8} {'ratio':>6} {'flat %':>7} "
        f"{'gm/I 20':>8} {'gm/I 80':>8} {'offset':>8}")
    ratios, flats, offsets = {}, {}, {}
    for corner in corners:
        gm = {ib: fcs.cell_gm(tables, sizes, corner.name, ib) for ib in IB_POINTS}
        ratios[corner.name] = gm[80e-6] / gm[5e-6]
        flats[corner.name] = fcs.flatness(tables, sizes, corner.name)
        offsets[corner.name] = fcs.offset_three_sigma(tables, sizes, corner.name, 20e-6, constants)
        efficiency = {ib: gm[ib] / supply_current(sizes, sense, ib) for ib in (20e-6, 80e-6)}
        say(f"  {corner.name:8} {gm[5e-6] * 1e6:8.1f} {gm[20e-6] * 1e6:8.1f} {gm[80e-6] * 1e6:8.1f} "
            f"{ratios[corner.name]:6.2f} {flats[corner.name]:7.2f} {efficiency[20e-6]:8.3f} "
            f"{efficiency[80e-6]:8.3f} {offsets[corner.name] * 1e3:8.2f}")
    say("  gm in uS, gm/I in mS/mA (four cells and the CMFB amplifier at that IB), offset at 3 sigma in mV")
    corner, value = fcs.worst(ratios, min)
    report.check("gm_tuning_ratio", value, "", f">= {fcs.GM_RATIO_LIMIT}", value >= fcs.GM_RATIO_LIMIT,
                 f">= {fcs.GM_RATIO_GOAL}", value >= fcs.GM_RATIO_GOAL, corner)
    corner, value = fcs.worst(flats, max)
    goal = fcs.FLATNESS_LIMIT / fcs.FLATNESS_BENCH_RATIO
    report.check("gm_flatness (stretch)", value, "%", f"<= {fcs.FLATNESS_LIMIT:g}", value <= fcs.FLATNESS_LIMIT,
                 f"<= {goal:.1f}", value <= goal, corner)
    corner, value = fcs.worst(offsets, max)
    report.check("a_offset, 3 sigma", value * 1e3, "mV", f"<= {fcs.OFFSET_LIMIT * 1e3:g}",
                 value <= fcs.OFFSET_LIMIT, f"<= {fcs.OFFSET_GOAL * 1e3:g}", value <= fcs.OFFSET_GOAL, corner)
    say()

    # Pair width against flatness and offset
    say("Pair width: both pairs scaled together, the cascodes and steering pair with them")
    say(f"  {'NMOS':>9} {'PMOS':>9} {'flat %':>7} {'offset':>7} {'gm/I 80':>8}")
    table = fcs.pair_table(tables, sizes, constants, lambda ib: supply_current(sizes, sense, ib))
    for width, (flat, offset, efficiency) in table.items():
        scaled = fcs.scale_pairs(sizes, width / sizes.nmos_pair.w)
        say(f"  {scaled.nmos_pair.w:5g}/{scaled.nmos_pair.l:<3g} {scaled.pmos_pair.w:5g}/{scaled.pmos_pair.l:<3g} "
            f"{flat:7.2f} {offset * 1e3:7.2f} {efficiency:8.3f}")
    chosen = fcs.pick_pair_width(table)
    say(f"  Flatness and offset are the worst over the corners, gm/I (one cell's gm over the whole block's "
        f"supply current) is at tt. The widest pair within "
        f"{fcs.FLATNESS_LIMIT / fcs.FLATNESS_BENCH_RATIO:.1f} % of flatness (the stretch limit over the ratio of "
        f"the prototype's bench to these tables)")
    say(f"  and within the offset goal has an NMOS width of {chosen:g} um.")
    report.check("NMOS pair width as picked", chosen, "um", f"= {sizes.nmos_pair.w:g}",
                 chosen == sizes.nmos_pair.w, where="the pick against the sizes printed")
    say()

    # Headroom
    say(f"Headroom left at VDD = {fcs.HEADROOM_VDD} V, IB = {microamps(fcs.HEADROOM_IB)}, "
        f"{fcs.INPUT_SWING * 1e3:g} mV of input (mV)")
    say(f"  {'corner':8} {'NMOS':>8} {'PMOS':>8}")
    lefts = {}
    for corner in corners:
        nmos, pmos = fcs.headroom(tables, sizes, corner.name)
        lefts[f"{corner.name} NMOS"] = nmos
        lefts[f"{corner.name} PMOS"] = pmos
        say(f"  {corner.name:8} {nmos * 1e3:8.1f} {pmos * 1e3:8.1f}")
    where, value = fcs.worst(lefts, min)
    report.check("headroom", value * 1e3, "mV", ">= 0", fcs.headroom_check(value), where=where)
    say()

    # Tail imbalance against the trim range
    say(f"Tail imbalance, PMOS over NMOS, in % of 2 IB, against the trim range of +/- {100 * t / 2:g} %")
    names = list(fcs.cell_point(tables, sizes, "tt", 3.3, 20e-6, 2.2).terms)
    say(f"  {'corner':8} {'IB':>6} " + " ".join(f"{name:>12}" for name in names)
        + f" {'systematic':>10} {'3 sigma':>8} {'used':>6} {'f range':>13}")
    used_all = {}
    for corner in corners:
        sensed = cmfb.sense_point(tables, sense, corner.name, corner.vdd)
        for ib in IB_POINTS:
            point = fcs.cell_point(tables, sizes, corner.name, corner.vdd, ib, sensed.cmref)
            systematic = fcs.imbalance(point)
            spread = 3 * fcs.random_imbalance(tables, sizes, corner.name, ib, constants)
            used, _ = fcs.trim_check(systematic, spread, t / 2)
            used_all[f"{corner.name}, {microamps(ib)}"] = used
            low, high = fcs.fraction_range(systematic, spread, t)
            say(f"  {corner.name:8} {ib * 1e6:6g} " + " ".join(f"{100 * point.terms[name]:12.2f}" for name in names)
                + f" {100 * systematic:10.2f} {100 * spread:8.2f} {100 * used:6.2f} {low:6.3f}-{high:.3f}")
    where, value = fcs.worst(used_all, max)
    report.check("trim range used", 100 * value, "%", f"<= {100 * t / 2:g}", value <= t / 2, where=where)
    say("  The sense amplifier's copy pair has no sink of its own; its term is in the common-mode budget.")
    say()

    # Saturation margins
    say(f"Least saturation margin VDS - VDsat (mV) over IB = 5, 20 and 80 uA, the f range and vd = 0 and "
        f"+/- {fcs.INPUT_SWING * 1e3:g} mV;")
    say("  the trim source and both steering devices lose 3 sigma of the steering source level too")
    table = {corner.name: saturation(tables, sizes, sense, corner, constants) for corner in corners}
    devices = list(table["tt"])
    say(f"  {'device':14} " + " ".join(f"{corner.name:>8}" for corner in corners))
    margins = {}
    for device in devices:
        say(f"  {device:14} " + " ".join(f"{table[corner.name][device][0] * 1e3:8.1f}" for corner in corners))
        for corner in corners:
            margin, where = table[corner.name][device]
            margins[f"{device} at {corner.name}" + (f" ({where})" if where else "")] = margin
    where, value = fcs.worst(margins, min)
    report.check("saturation margin", value * 1e3, "mV", f">= {fcs.SATURATION_LIMIT * 1e3:g}",
                 value >= fcs.SATURATION_LIMIT, where=where)
    say()

    # Supply current
    total = supply_current(sizes, sense, 20e-6)
    say(f"Supply current at IB = 20 uA: four cells {4 * fcs.cell_supply(sizes, 20e-6) * 1e6:.0f} uA, "
        f"CMFB amplifier {sense.supply() * 1e6:.0f} uA, bias inputs included: {total * 1e6:.0f} uA")
    report.check("supply_current at IB = 20 uA", total * 1e6, "uA", f"<= {fcs.SUPPLY_LIMIT * 1e6:g}",
                 total <= fcs.SUPPLY_LIMIT, f"<= {fcs.SUPPLY_GOAL * 1e6:g}", total <= fcs.SUPPLY_GOAL, "all corners")
    say()

    # Beta
    ratio = fcs.beta_ratio(tables, sizes)
    say(f"beta at IBD = 20 uA and IBC = r IBD, r = {ratio:.4f} set for beta = {fcs.BETA_TARGET} at tt")
    say(f"  {'corner':8} {'beta':>7} {'M1C half':>9}")
    betas, faults = {}, {}
    for corner in corners:
        betas[corner.name] = fcs.beta(tables, sizes, corner.name, ratio)
        faults[corner.name] = fcs.beta(tables, sizes, corner.name, ratio, first_width=sizes.nmos_pair.w / 2)
        say(f"  {corner.name:8} {betas[corner.name]:7.4f} {faults[corner.name]:9.4f}")
    deviations = {name: abs(value / fcs.BETA_TARGET - 1) for name, value in betas.items()}
    corner, value = fcs.worst(deviations, max)
    report.check("beta, deviation from 1.5", 100 * value, "%", f"<= {100 * fcs.BETA_LIMIT:g}",
                 value <= fcs.BETA_LIMIT, f"<= {100 * fcs.BETA_GOAL:g}", value <= fcs.BETA_GOAL, corner)
    value = fcs.spread(betas.values())
    report.check("beta spread over corners", 100 * value, "%", f"<= {100 * fcs.BETA_SPREAD_LIMIT:g}",
                 value <= fcs.BETA_SPREAD_LIMIT, where="all corners")
    outside = [name for name, value in faults.items() if not 1.35 <= value <= 1.65]
    say(f"  With M1C at half width, beta leaves the 1.35 to 1.65 window at: {', '.join(outside) or 'no corner'}")
    say()
    return ratio


def supply_current(sizes, sense, ib):
    """Return the block's supply current with every IB equal: four cells and the CMFB amplifier."""
    return 4 * fcs.cell_supply(sizes, ib) + sense.supply()


def cmfb_report(tables, sizes, sense, constants, report, wiring=cmfb.CMFB_WIRING):
    """Print the common-mode loop tables and judge their checks."""
    corners = fcs.corners()
    say = report.say
    say("CMFB sense amplifier (W/L in um)")
    say(f"  input pairs {sense.input.w:g}/{sense.input.l:g}, diode loads {sense.load.w:g}/{sense.load.l:g}, "
        f"copy pair with its own diode, tails {sense.tail_units} units of {sense.tail_unit.w:g}/"
        f"{sense.tail_unit.l:g} against {sense.bias_units} for ibcm = {microamps(sense.current)}")
    say(f"  {'corner':8} {'cmref V':>8} {'gain':>6}")
    for corner in corners:
        sensed = cmfb.sense_point(tables, sense, corner.name, corner.vdd)
        say(f"  {corner.name:8} {sensed.cmref:8.3f} {sensed.gain:6.2f}")
    say()

    say("Common-mode error budget: f, the share of the trim current sent to the tail node (a fraction), then "
        "the systematic parts and one sigma of each random part in mV")
    budgets = {}
    header = None
    for corner in corners:
        for ib in IB_POINTS:
            budget = cmfb.budget(tables, sizes, sense, corner.name, corner.vdd, ib, constants)
            key = f"{corner.name}, {microamps(ib)}"
            budgets[key] = budget
            if header is None and budget.terms:
                header = (list(budget.parts), list(budget.terms))
                say(f"  {'corner':8} {'IB':>4} {'f':>6} " + " ".join(f"{name:>14}" for name in header[0] + header[1])
                    + f" {'total':>7}")
            if not budget.terms:
                say(f"  {corner.name:8} {ib * 1e6:4g} {budget.fraction:6.3f} the trim cannot cancel the imbalance")
                continue
            say(f"  {corner.name:8} {ib * 1e6:4g} {budget.fraction:6.3f} "
                + " ".join(f"{budget.parts[name] * 1e3:14.2f}" for name in header[0])
                + " " + " ".join(f"{budget.terms[name] * 1e3:14.2f}" for name in header[1])
                + f" {budget.total * 1e3:7.1f}")
    say("  total = abs(systematic) + 3 sigma")
    where, value = fcs.worst({key: budget.total for key, budget in budgets.items()}, max)
    report.check("cm_error_mismatch, 3 sigma", value * 1e3, "mV", f"<= {cmfb.CM_ERROR_LIMIT * 1e3:g}",
                 value <= cmfb.CM_ERROR_LIMIT, f"<= {cmfb.CM_ERROR_GOAL * 1e3:g}",
                 value <= cmfb.CM_ERROR_GOAL, where)
    where, value = fcs.worst({key: abs(budget.systematic) for key, budget in budgets.items()}, max)
    report.check("cm_error, no mismatch", value * 1e3, "mV", f"<= {cmfb.CM_ERROR_LIMIT * 1e3:g}",
                 value <= cmfb.CM_ERROR_LIMIT, f"<= {cmfb.CM_ERROR_GOAL * 1e3:g}",
                 value <= cmfb.CM_ERROR_GOAL, where)
    say()

    say(f"Loop at {cmfb.Z_LOAD * 1e12:g} pF a z pin with {wiring * 1e12:g} pF of cmfb wiring: poles (+) and "
        f"zeros (-) in MHz, phase in degrees")
    phases, sums = {}, {}
    header = None
    for corner in corners:
        for ib in IB_POINTS:
            key = f"{corner.name}, {microamps(ib)}"
            fraction = budgets[key].fraction if budgets[key].terms else 0.5
            loop = cmfb.loop(tables, sizes, sense, corner.name, corner.vdd, ib, fraction, wiring)
            if header is None:
                header = list(loop.poles), list(loop.zeros)
                say(f"  {'corner':8} {'IB':>4} {'gm uS':>6} {'Cz fF':>6} {'fu':>6} "
                    + " ".join(f"{'+' + name:>16}" for name in header[0])
                    + " " + " ".join(f"{'-' + name:>16}" for name in header[1])
                    + f" {'fc':>6} {'sum':>6} {'margin':>6}")
            say(f"  {corner.name:8} {ib * 1e6:4g} {loop.transconductance * 1e6:6.1f} {loop.z_capacitance * 1e15:6.0f} "
                f"{loop.unity / 1e6:6.1f} " + " ".join(f"{loop.poles[name] / 1e6:16.0f}" for name in header[0])
                + " " + " ".join(f"{loop.zeros[name] / 1e6:16.0f}" for name in header[1])
                + f" {loop.crossover / 1e6:6.1f} {loop.phase_sum:6.1f} {loop.phase_margin:6.1f}")
            phases[key] = loop.phase_margin
            sums[key] = loop.phase_sum
    where, value = fcs.worst(sums, max)
    report.check("phase sum", value, "deg", f"<= {cmfb.PHASE_SUM_LIMIT:g}", cmfb.phase_check(value), where=where)
    where, value = fcs.worst(phases, min)
    report.check("cmfb_phase_margin", value, "deg", f">= {cmfb.PHASE_MARGIN_LIMIT:g}",
                 value >= cmfb.PHASE_MARGIN_LIMIT, f">= {cmfb.PHASE_MARGIN_GOAL:g}",
                 value >= cmfb.PHASE_MARGIN_GOAL, where)
    say()


def summary(report):
    """Print every check against its limit and goal; return the exit status."""
    say = report.say
    say("Checks: each figure at its worst corner and IB")
    say(f"  {'figure':30} {'value':>8} {'':3} {'limit':>8} {'':6} {'margin, % of limit':>19} "
        f"{'goal':>9} {'':5} where")
    for check in report.checks:
        verdict = "pass" if check.passed else "FAIL"
        goal = ("met" if check.goal_met else "short") if check.goal else ""
        say(f"  {check.name:30} {check.value:8.3g} {check.unit:>3} {check.limit:>8} {verdict:6} "
            f"{check.margin_text():>19} {check.goal:>9} {goal:5} {check.where}")
    short = [check.name for check in report.checks if check.goal and not check.goal_met]
    if short:
        say(f"  short of the 30 % goal: {', '.join(short)}")
    say()

    # The rows of the specification that these checks do not cover
    names = {check.name for check in report.checks}
    say("Rows of the specification (signoff/ddga.limits.toml) that the sizing does not estimate")
    for row, reason in NOT_ESTIMATED.items():
        say(f"  {row:18} {reason}")
    for row, name in SPEC_CHECKS.items():
        if name not in names:
            say(f"  {row:18} not in this run, which left out the part of the sizing that estimates it")
    if report.failed:
        say(f"sizing: FAILED, {len(report.failed)} check(s) miss their limit")
        return 1
    return 0


def main(argv=None):
    """Print the sizing tables: 'fcs', 'cmfb' or both."""
    argv = sys.argv[1:] if argv is None else argv
    parts = set(argv) or {"fcs", "cmfb"}
    unknown = parts - {"fcs", "cmfb"}
    if unknown:
        print(f"sizing: unknown part(s) {', '.join(sorted(unknown))}; use fcs, cmfb or neither")
        return 2
    report = Report()
    try:
        tables = Tables()
        constants = design_constants()
        sizes, sense = fcs.FcsSizes(), cmfb.SenseSizes()
        if "fcs" in parts:
            fcs_report(tables, sizes, sense, constants, report)
        if "cmfb" in parts:
            cmfb_report(tables, sizes, sense, constants, report)
    except (TableError, ValueError, OSError) as error:
        # The sizing's own messages begin with "sizing: " already
        print(f"sizing: FAILED, {str(error).removeprefix('sizing: ')}")
        return 1
    return summary(report)


if __name__ == "__main__":
    sys.exit(main())

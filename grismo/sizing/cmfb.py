"""Common-mode loop sizing"""

import math
import sys
from dataclasses import dataclass

from scipy.optimize import brentq

from grismo.sizing import fcs
from grismo.sizing.device import check_corner, check_size
from grismo.sizing.fcs import Size

# Limits of the specification and the project's 30 % goal before layout
CM_ERROR_LIMIT, CM_ERROR_GOAL = 50e-3, 35e-3
PHASE_MARGIN_LIMIT, PHASE_MARGIN_GOAL = 55.0, 71.5
PHASE_SUM_LIMIT = 30.0

# Loads of the stability bound: the lightest z load and the cmfb wiring budget
Z_LOAD = 0.2e-12
CMFB_WIRING = 0.05e-12


@dataclass(frozen=True)
class SenseSizes:
    """Devices of the CMFB sense amplifier.

    The tails are 10 units of 10/2 um against 8 on ibcm, rather than 5 of 20/2 um against 4, so that
    the tail array can be placed in common centroid with only the ibcm group's count even or odd.
    """

    input: Size = Size(14.0, 1.0)
    load: Size = Size(12.0, 0.8)
    tail_unit: Size = Size(10.0, 2.0)
    tail_units: int = 10
    bias_units: int = 8
    current: float = 40e-6

    def __post_init__(self):
        for name, kind in (("input", "nmos"), ("load", "pmos"), ("tail_unit", "nmos")):
            check_size(name, kind, getattr(self, name))
        for name in ("tail_units", "bias_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{name}: {value!r} is not a positive unit count")
        if not (isinstance(self.current, float) and 1e-6 <= self.current <= 200e-6):
            raise ValueError(f"current: {self.current!r} A is not an ibcm between 1 and 200 uA")

    @property
    def tail_current(self):
        """Return the current of each of the three tails (two sense pairs and the copy)."""
        return self.current * self.tail_units / self.bias_units

    def supply(self):
        """Return the amplifier's supply current: ibcm and three tails."""
        return self.current + 3 * self.tail_current


@dataclass
class SensePoint:
    """Levels, gain and devices of the sense amplifier with no common-mode error."""

    cmref: float
    tail_node: float
    gain: float
    input: object
    load: object
    tail: object
    margins: dict


def sense_point(tables, sense, corner, vdd):
    """Return the sense amplifier's operating point at zero common-mode error.

    cmref is the copy pair's diode and equals cmfb here, since both diodes carry one tail current.
    """
    check_corner(corner)
    vcm = vdd / 2
    current = sense.tail_current
    load = tables.point("pmos", corner, sense.load.w, sense.load.l, current, 0.0)
    cmref = vdd - load.vgs

    def source_error(source):
        gate = tables.gate_voltage("nmos", corner, sense.input.w, sense.input.l, current / 2, source)
        return vcm - gate - source

    tail_node = brentq(source_error, -0.29, min(vcm - 0.21, 1.2), xtol=1e-9)
    device = tables.point("nmos", corner, sense.input.w, sense.input.l, current / 2, tail_node)
    tail = tables.point("nmos", corner, sense.tail_unit.w * sense.tail_units, sense.tail_unit.l, current, 0.0)
    margins = {
        "sense input": cmref - tail_node - device.vdsat,
        "sense tail": tail_node - tail.vdsat,
        "sense load": load.vgs - load.vdsat,
    }
    return SensePoint(cmref=cmref, tail_node=tail_node, gain=device.gm / load.gm, input=device,
                      load=load, tail=tail, margins=margins)


def level_sigma(tables, sizes, sense, corner, vdd, constants, kit=None, ib=fcs.IB_POINTS[-1]):
    """Return one sigma of the steering source level, which sets the trim source's drain voltage.

    The level is cmref plus abs(VGS) of the steering device on cmref. It moves with the gate voltage
    of the copy's diode load, the current of the copy's tail and the gate voltage of that device, each
    with the kit's terms of fcs.current_sigma. The steering device is taken at f = 1/2 and, by default,
    at the largest IB, where its gm / ID is least and its current-factor and length terms weigh most.
    """
    avt_n, avt_p = constants
    check_corner(corner)
    sensed = sense_point(tables, sense, corner, vdd)
    current = sense.tail_current
    load = fcs.current_sigma(tables, "pmos", corner, sense.load, current, avt_p, kit) / sensed.load.gm_id
    tail = fcs.current_sigma(tables, "nmos", corner, sense.tail_unit, current, avt_n, kit,
                             units=sense.tail_units) / sensed.load.gm_id

    # Steering device on cmref at f = 1/2
    share = ib * sizes.trim_fraction
    device = tables.point("pmos", corner, sizes.steering.w, sizes.steering.l, share)
    steering = fcs.current_sigma(tables, "pmos", corner, sizes.steering, share, avt_p, kit) / device.gm_id
    return math.sqrt(load ** 2 + tail ** 2 + steering ** 2)


# Phase sum

def crossover(unity, poles, zeros=()):
    """Return the frequency at which an integrator of unity-gain frequency `unity` has gain 1."""
    def gain(frequency):
        value = unity / frequency
        for pole in poles:
            value /= math.sqrt(1 + (frequency / pole) ** 2)
        for zero in zeros:
            value *= math.sqrt(1 + (frequency / zero) ** 2)
        return value - 1
    return brentq(gain, unity * 1e-3, unity * 1e3, xtol=unity * 1e-9)


def phase_sum(unity, poles, zeros=()):
    """Return (crossover, phase sum in degrees, phase margin in degrees).

    Each non-dominant pole adds atan(fc / p) and each left-half-plane zero takes atan(fc / z) away.
    """
    poles, zeros = list(poles), list(zeros)
    if unity <= 0 or any(value <= 0 for value in poles + zeros):
        raise ValueError("sizing: a loop needs a positive unity-gain frequency, poles and zeros")
    frequency = crossover(unity, poles, zeros)
    total = sum(math.degrees(math.atan(frequency / pole)) for pole in poles)
    total -= sum(math.degrees(math.atan(frequency / zero)) for zero in zeros)
    return frequency, total, 90.0 - total


def phase_check(total, limit=PHASE_SUM_LIMIT):
    """Return whether a phase sum stays within its limit."""
    return total <= limit


# Capacitance estimates

def well_capacitance(width, length, fingers_width=fcs.FINGER_WIDTH):
    """Estimate the n-well capacitance of a device of total width `width` (um) in fingers of 5 um."""
    fingers = max(1, math.ceil(width / fingers_width))
    across = fingers * (length + fcs.FINGER_PITCH_EXTRA) + 2 * fcs.WELL_BORDER
    along = min(width, fingers_width) + 2 * fcs.WELL_BORDER
    return across * along * 1e12 * fcs.WELL_AREA_CAP * 1e-12 + 2 * (across + along) * fcs.WELL_EDGE_CAP


@dataclass
class Loop:
    """The common-mode loop of cells A and B at one corner and IB."""

    gain: float
    transconductance: float
    z_capacitance: float
    unity: float
    poles: dict
    zeros: dict
    crossover: float
    phase_sum: float
    phase_margin: float


def loop(tables, sizes, sense, corner, vdd, ib, fraction=0.5, wiring=CMFB_WIRING, z_load=Z_LOAD):
    """Return the loop at one corner and IB, with each non-dominant pole."""
    check_corner(corner)
    sensed = sense_point(tables, sense, corner, vdd)
    cell = fcs.cell_point(tables, sizes, corner, vdd, ib, sensed.cmref, fraction)
    steer_tail = cell.devices["steer to tail"]
    steer_vss = cell.devices["steer to vss"]
    steering = steer_tail.gm * steer_vss.gm / (steer_tail.gm + steer_vss.gm)
    transconductance = sensed.gain * steering

    # Dominant node: one z pin, both pairs of cells A and B and one sense input gate
    pair_n, pair_p = cell.devices["nmos pair"][0], cell.devices["pmos pair"][0]
    own = pair_n.cjd + pair_n.cgd + pair_p.cjd + pair_p.cgd
    z_capacitance = z_load + 2 * own + sensed.input.cgs / 2 + sensed.input.cgd

    # Add half of cell C's input, which loads zp only. Its sources follow half of zp.
    z_capacitance += ((pair_n.cgs + pair_p.cgs) / 2 + pair_n.cgd + pair_p.cgd) / 2
    unity = transconductance / (2 * math.pi * z_capacitance)

    # cmfb line: diode load, two sense drains, the steering gates of cells A and B, wiring
    load = sensed.load
    cmfb = load.cgg + load.cjd + 2 * (sensed.input.cjd + sensed.input.cgd) + 2 * steer_tail.cgg + wiring
    poles = {"cmfb line": load.gm / (2 * math.pi * cmfb)}

    # PMOS tail node: pair sources, main tail and steering drains, the pair's well
    tail_p = cell.devices["pmos tail"]
    well = well_capacitance(2 * sizes.pmos_pair.w, sizes.pmos_pair.l)
    tail_node = 2 * pair_p.cgs + tail_p.cjd + tail_p.cgd + steer_tail.cjd + steer_tail.cgd + well
    poles["pmos tail node"] = 2 * pair_p.gm / (2 * math.pi * tail_node)

    # Steering source: both gates, the trim drain and the steering pair's well. The node is a
    # pole with a lower zero (the far device's conductance), so it gives phase lead.
    trim = cell.devices["trim source"]
    well = well_capacitance(2 * sizes.steering.w, sizes.steering.l)
    other = trim.cjd + trim.cgd + well
    source = steer_tail.cgs + steer_vss.cgs + other
    poles["steering source"] = (steer_tail.gm + steer_vss.gm) / (2 * math.pi * source)
    zeros = {"steering source": steer_vss.gm / (2 * math.pi * (steer_vss.cgs + other))}

    # Sense pair tail node: the driven gate feeds its own source through Cgs, which gives a zero
    tail = sensed.tail
    sense_tail = 2 * sensed.input.cgs + tail.cjd + tail.cgd
    poles["sense tail node"] = 2 * sensed.input.gm / (2 * math.pi * sense_tail)
    zeros["sense tail node"] = sensed.input.gm / (2 * math.pi * sensed.input.cgs)

    frequency, total, margin = phase_sum(unity, poles.values(), zeros.values())
    return Loop(gain=sensed.gain, transconductance=transconductance, z_capacitance=z_capacitance,
                unity=unity, poles=poles, zeros=zeros, crossover=frequency, phase_sum=total,
                phase_margin=margin)


# Common-mode error budget

@dataclass
class Budget:
    """The common-mode error at one corner and IB, term by term, in V."""

    systematic: float
    fraction: float
    terms: dict
    parts: dict

    @property
    def random_sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.terms.values()))

    @property
    def total(self):
        return abs(self.systematic) + 3 * self.random_sigma


def budget(tables, sizes, sense, corner, vdd, ib, constants, kit=None):
    """Return the 3-sigma common-mode error budget of cells A and B at one corner and IB.

    The systematic part is the cmfb - cmref step that steers the systematic imbalance, over the
    sense gain. Each random part is referred to the z common mode through the same gain, and takes
    the kit's terms of fcs.current_sigma (kit is a KitMismatch, the kit's library when None).
    """
    avt_n, avt_p = constants
    check_corner(corner)
    t = sizes.trim_fraction
    sensed = sense_point(tables, sense, corner, vdd)

    # Systematic imbalance and the share f that cancels it
    centre = fcs.cell_point(tables, sizes, corner, vdd, ib, sensed.cmref, 0.5)
    imbalance = fcs.imbalance(centre)
    fraction = 0.5 - imbalance / t
    if not 0.001 < fraction < 0.999:
        return Budget(systematic=math.inf, fraction=fraction, terms={}, parts={})
    cell = fcs.cell_point(tables, sizes, corner, vdd, ib, sensed.cmref, fraction)
    parts = {"steering step": (cell.nodes["cmfb"] - sensed.cmref) / sensed.gain}

    # Sense tails: the pairs' tail nodes follow half the error, the copy's does not
    tail = sensed.tail
    parts["sense copy"] = tail.gds * parts["steering step"] / 2 / sensed.load.gm / sensed.gain
    systematic = sum(parts.values())

    # Random parts
    steer_tail = cell.devices["steer to tail"]
    steer_vss = cell.devices["steer to vss"]
    steering = steer_tail.gm * steer_vss.gm / (steer_tail.gm + steer_vss.gm)
    transconductance = sensed.gain * steering
    sigma_tail = fcs.random_imbalance(tables, sizes, corner, ib, constants, kit)
    terms = {"cell tails": math.sqrt(2) * sigma_tail * ib / transconductance}

    # Steering pairs at f = 1/2, each device's gate voltage sigma from its current sigma
    share = ib * t
    device = tables.point("pmos", corner, sizes.steering.w, sizes.steering.l, share)
    steering_pair = math.sqrt(2) * fcs.current_sigma(tables, "pmos", corner, sizes.steering, share, avt_p,
                                                     kit) / device.gm_id
    terms["steering pairs"] = steering_pair / math.sqrt(2) / sensed.gain

    # Sense amplifier: current sigmas of the inputs and the tail groups, gate voltage sigma of the loads
    current = sense.tail_current
    sigma_input = fcs.current_sigma(tables, "nmos", corner, sense.input, sensed.input.current, avt_n, kit,
                                    vsb=sensed.tail_node)
    sigma_tail_group = fcs.current_sigma(tables, "nmos", corner, sense.tail_unit, current, avt_n, kit,
                                         units=sense.tail_units)
    sigma_load = fcs.current_sigma(tables, "pmos", corner, sense.load, current, avt_p, kit) / sensed.load.gm_id
    inputs = (sensed.input.current / 2) ** 2 * 4 * sigma_input ** 2
    tails = current ** 2 * 1.5 * sigma_tail_group ** 2
    sense_sigma = math.sqrt((inputs + tails) / sensed.load.gm ** 2 + 2 * sigma_load ** 2)
    terms["sense amplifier"] = sense_sigma / sensed.gain
    return Budget(systematic=systematic, fraction=fraction, terms=terms, parts=parts)


def main(argv=None):
    """Print the common-mode loop tables."""
    from grismo.sizing import report
    return report.main(["cmfb"] + list(sys.argv[1:] if argv is None else argv))


if __name__ == "__main__":
    sys.exit(main())

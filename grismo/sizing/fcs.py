"""FCS cell sizing"""

import math
import sys
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from grismo.sizing.device import TableError, Tables, check_corner, check_size, positive_number
from grismo.sizing.mismatch import read_constants, read_kit_constants
from grismo.sizing.tables import CORNERS, DRAIN_V, LENGTHS

# Bias currents of the specification
IB_POINTS = (5e-6, 20e-6, 80e-6)

# Limits of the specification and the project's 30 % goal before layout
GM_RATIO_LIMIT, GM_RATIO_GOAL = 3.0, 3.9
BETA_TARGET, BETA_LIMIT, BETA_GOAL = 1.5, 0.10, 0.07
BETA_SPREAD_LIMIT = 0.05
OFFSET_LIMIT, OFFSET_GOAL = 15e-3, 10.5e-3
SUPPLY_LIMIT, SUPPLY_GOAL = 800e-6, 560e-6
FLATNESS_LIMIT = 10.0

# The prototype's gm bench read 8.7 % of flatness where these tables give 7.2 % for the same
# 8/0.5 um and 40/0.5 um pairs, so the pair width is picked against the limit over this ratio.
FLATNESS_BENCH_RATIO = 1.2
SATURATION_LIMIT = 0.050

# Headroom case of the plan: 100 mV of input at IB = 80 uA and VDD = 3.0 V
HEADROOM_VDD = 3.0
HEADROOM_IB = 80e-6
INPUT_SWING = 0.100
FLATNESS_SWING = 0.050
FLATNESS_IB = 20e-6

# Gate, drain and well estimates for capacitances that the tables do not hold.
# The n-well figures are the kit's isolation-box outer diode (diodes.lib), taken as a stand-in.
WELL_AREA_CAP = 70e-18
WELL_EDGE_CAP = 0.47e-15
FINGER_WIDTH = 5.0
FINGER_PITCH_EXTRA = 1.0
WELL_BORDER = 1.5


@dataclass(frozen=True)
class Size:
    """Width and length of one device, in um."""

    w: float
    l: float


@dataclass(frozen=True)
class FcsSizes:
    """Devices of one FCS cell: pairs, mirror units and unit counts."""

    nmos_pair: Size = Size(8.0, 0.5)
    pmos_pair: Size = Size(40.0, 0.5)
    nmos_unit: Size = Size(40.0, 2.0)
    pmos_unit: Size = Size(40.0, 2.0)
    bias_diode_units: int = 2
    nmos_tail_units: int = 4
    flip_units: int = 2
    pmos_diode_units: int = 8
    pmos_tail_units: int = 14
    trim_units: int = 4
    cascode: Size | None = Size(8.0, 0.5)
    steering: Size = Size(14.0, 0.5)
    dump_cascode: Size | None = Size(10.0, 0.5)

    def __post_init__(self):
        for name, kind in (("nmos_pair", "nmos"), ("pmos_pair", "pmos"), ("nmos_unit", "nmos"),
                           ("pmos_unit", "pmos"), ("cascode", "nmos"), ("steering", "pmos"),
                           ("dump_cascode", "pmos")):
            size = getattr(self, name)
            if size is None and name in ("cascode", "dump_cascode"):
                continue
            check_size(name, kind, size)
        for name in ("bias_diode_units", "nmos_tail_units", "flip_units", "pmos_diode_units",
                     "pmos_tail_units", "trim_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{name}: {value!r} is not a positive unit count")
        if 2 * self.bias_diode_units != self.nmos_tail_units:
            raise ValueError("nmos_tail_units: the NMOS tail must be twice the bias diode (2 IB)")
        if self.bias_diode_units != self.flip_units:
            raise ValueError("flip_units: the flip branch must equal the bias diode (IB)")
        if 2 * (self.pmos_tail_units + self.trim_units / 2) != 4 * self.pmos_diode_units:
            raise ValueError("pmos_tail_units: the main tail and half the trim must carry 2 IB")

    @property
    def trim_fraction(self):
        """Return t, the trim current over the tail current."""
        return self.trim_units / (2 * self.pmos_diode_units)


@dataclass
class Corner:
    """One corner or crossing of the sizing: tables, supply and reference."""

    name: str
    vdd: float

    def __post_init__(self):
        check_corner(self.name)
        positive_number("vdd", "supply", self.vdd, "V")

    @property
    def vcm(self):
        return self.vdd / 2


def corners():
    """Return every locked corner and both crossings."""
    return [Corner(name, vdd) for name, (_, _, vdd) in CORNERS.items()]


# Pairs

def pair_currents(tables, kind, corner, size, inputs, tail, first_width=None, well=None):
    """Solve a pair with its tail current; return (source voltage, current of each device).

    An NMOS pair has its bulk on vss. A PMOS pair has its well on its own source, or on the
    voltage `well` when one is given.
    """
    check_corner(corner)
    first = size.w if first_width is None else first_width
    high, low = max(inputs), min(inputs)

    if kind == "nmos":
        def currents(source):
            return [tables.current("nmos", corner, width, size.l, gate - source, source)
                    for width, gate in ((first, inputs[0]), (size.w, inputs[1]))]
        start, stop = max(high - 2.39, -0.29), min(low - 0.21, 1.2)
    else:
        def currents(source):
            bulk = 0.0 if well is None else well - source
            return [tables.current("pmos", corner, width, size.l, source - gate, bulk)
                    for width, gate in ((first, inputs[0]), (size.w, inputs[1]))]
        start, stop = high + 0.21, low + 2.39 if well is None else min(low + 2.39, well + 0.29)

    def error(source):
        return sum(currents(source)) - tail

    # The one failure of the solve is a tail current that no source voltage within the tables gives. An error of
    # the tables themselves (a garbled or missing file) goes up with its own message.
    if not error(start) * error(stop) <= 0:
        raise TableError(f"sizing: the {kind} pair cannot carry {tail * 1e6:.3g} uA within the tables")
    source = brentq(error, start, stop, xtol=1e-9)
    return source, currents(source)


def pair_slope(tables, kind, corner, size, vcm, tail, vd, first_width=None, step=0.5e-3):
    """Return d(I1 - I2) / dvd of a pair at a differential input vd."""
    def difference(value):
        _, (one, two) = pair_currents(tables, kind, corner, size, (vcm + value / 2, vcm - value / 2),
                                      tail, first_width)
        return one - two
    return (difference(vd + step) - difference(vd - step)) / (2 * step)


def cell_gm(tables, sizes, corner, ib, vd=0.0, nmos_first_width=None):
    """Return the cell's gm = (gN + gP) / 2 as the slope of both pairs at an input vd.

    The PMOS pair's drains are crossed onto the outputs, so its falling difference current adds.
    """
    vcm = CORNERS[check_corner(corner)][2] / 2
    slope_n = pair_slope(tables, "nmos", corner, sizes.nmos_pair, vcm, 2 * ib, vd, nmos_first_width)
    slope_p = pair_slope(tables, "pmos", corner, sizes.pmos_pair, vcm, 2 * ib, vd)
    return (slope_n - slope_p) / 2


def device_point(tables, kind, corner, size, units, current, vsb=0.0):
    """Return the operating point of a group of mirror units carrying a current."""
    return tables.point(kind, corner, size.w * units, size.l, current, vsb)


# Operating point of one cell

@dataclass
class CellPoint:
    """Node voltages, device margins and tail imbalance terms of one cell."""

    nodes: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)


def cell_point(tables, sizes, corner, vdd, ib, cmref, fraction=0.5, vd=0.0, output_swing=0.0):
    """Return the operating point of one cell.

    cmref is the level of the reference line, fraction the share f of the trim current that the
    steering pair sends into the PMOS tail node. The outputs sit at vcm plus or minus output_swing.
    """
    check_corner(corner)
    vcm = vdd / 2
    t = sizes.trim_fraction
    trim = 2 * ib * t
    point = CellPoint()
    inputs = (vcm + vd / 2, vcm - vd / 2)
    outputs = (vcm - output_swing, vcm + output_swing)

    # Bias diode and NMOS tail
    diode = device_point(tables, "nmos", corner, sizes.nmos_unit, sizes.bias_diode_units, ib)
    tail_n = device_point(tables, "nmos", corner, sizes.nmos_unit, sizes.nmos_tail_units, 2 * ib)

    # NMOS pair on its tail
    source_n, currents_n = pair_currents(tables, "nmos", corner, sizes.nmos_pair, inputs, 2 * ib)
    pair_n = [tables.point("nmos", corner, sizes.nmos_pair.w, sizes.nmos_pair.l, current, source_n)
              for current in currents_n]

    # PMOS pair with its well on the tail node
    source_p, currents_p = pair_currents(tables, "pmos", corner, sizes.pmos_pair, inputs, 2 * ib)
    pair_p = [tables.point("pmos", corner, sizes.pmos_pair.w, sizes.pmos_pair.l, current, 0.0)
              for current in currents_p]

    # Flip branch, its cascode and the PMOS diode
    diode_p = device_point(tables, "pmos", corner, sizes.pmos_unit, sizes.pmos_diode_units, ib)
    diode_p_node = vdd - diode_p.vgs
    flip = device_point(tables, "nmos", corner, sizes.nmos_unit, sizes.flip_units, ib)
    if sizes.cascode is not None:
        def cascode_error(source):
            gate = tables.gate_voltage("nmos", corner, sizes.cascode.w, sizes.cascode.l, ib, source)
            return vcm - gate - source
        flip_drain = brentq(cascode_error, -0.29, min(vcm - 0.21, 1.2), xtol=1e-9)
        cascode = tables.point("nmos", corner, sizes.cascode.w, sizes.cascode.l, ib, flip_drain)
        point.margins["flip cascode"] = diode_p_node - flip_drain - cascode.vdsat
    else:
        flip_drain = diode_p_node

    # PMOS main tail, trim source and steering pair
    tail_p = device_point(tables, "pmos", corner, sizes.pmos_unit, sizes.pmos_tail_units, 2 * ib * (1 - t / 2))
    trim_source = device_point(tables, "pmos", corner, sizes.pmos_unit, sizes.trim_units, trim)
    # Dump cascode: gate on vcm at the PMOS pair's density, so its source sits near the tail node
    if sizes.dump_cascode is not None:
        dump = tables.point("pmos", corner, sizes.dump_cascode.w, sizes.dump_cascode.l, (1 - fraction) * trim, 0.0)
        dump_drain = vcm + dump.vgs
        point.margins["dump cascode"] = dump_drain - dump.vdsat
    else:
        dump_drain = 0.0
    steer_tail, steer_vss, steer_source = steering_pair(tables, sizes, corner, trim, fraction, cmref, source_p,
                                                        dump_drain)
    cmfb = steer_source - steer_tail.vgs

    # Saturation margins, VDS - VDsat, worst over the two outputs
    point.margins["bias diode"] = diode.vgs - diode.vdsat
    point.margins["nmos tail"] = source_n - tail_n.vdsat
    point.margins["nmos pair"] = min(min(outputs) - source_n - device.vdsat for device in pair_n)
    point.margins["pmos pair"] = min(source_p - max(outputs) - device.vdsat for device in pair_p)
    point.margins["flip"] = flip_drain - flip.vdsat
    point.margins["pmos diode"] = diode_p.vgs - diode_p.vdsat
    point.margins["pmos tail"] = vdd - source_p - tail_p.vdsat
    point.margins["trim source"] = vdd - steer_source - trim_source.vdsat
    point.margins["steer to tail"] = steer_source - source_p - steer_tail.vdsat
    point.margins["steer to vss"] = steer_source - dump_drain - steer_vss.vdsat

    # Tail imbalance from the mirrors' drain voltages, each against its own diode
    unit_n = device_point(tables, "nmos", corner, sizes.nmos_unit, 1, ib / sizes.bias_diode_units)
    unit_p = device_point(tables, "pmos", corner, sizes.pmos_unit, 1, ib / sizes.pmos_diode_units)
    slope_n = unit_n.gds / unit_n.current
    slope_p = unit_p.gds / unit_p.current
    point.terms["nmos tail"] = -slope_n * (source_n - diode.vgs)
    point.terms["flip branch"] = slope_n * (flip_drain - diode.vgs)
    point.terms["pmos tail"] = (1 - t / 2) * slope_p * ((vdd - source_p) - diode_p.vgs)
    point.terms["trim source"] = (t / 2) * slope_p * ((vdd - steer_source) - diode_p.vgs)

    point.nodes.update({
        "vcm": vcm, "nmos tail node": source_n, "pmos tail node": source_p, "flip drain": flip_drain,
        "pmos diode": diode_p_node, "steering source": steer_source, "cmref": cmref, "cmfb": cmfb,
        "dump drain": dump_drain,
    })
    point.devices = {"nmos pair": pair_n, "pmos pair": pair_p, "steer to tail": steer_tail,
                     "steer to vss": steer_vss, "pmos tail": tail_p, "trim source": trim_source,
                     "nmos unit": unit_n, "pmos unit": unit_p}
    return point


def at_drain(tables, kind, corner, size, current, vds):
    """Return the point of a device carrying a current at its own VDS.

    The tables hold abs(VDS) = 1 V, so the current is carried over linearly with gds / ID. A
    single ngspice run of the steering pair agreed with this within 0.3 % of f at tt and at
    the cold crossing (see the sizing document).
    """
    point = tables.point(kind, corner, size.w, size.l, current, 0.0)
    for _ in range(3):
        factor = 1 + point.gds / point.current * (vds - DRAIN_V)
        point = tables.point(kind, corner, size.w, size.l, current / factor, 0.0)
    return replace(point, current=current, gm=point.gm * factor, gds=point.gds * factor)


def steering_pair(tables, sizes, corner, trim, fraction, cmref, tail_node, dump_drain=0.0):
    """Return (device to the tail, device to vss, common source) of the steering pair.

    Without the dump cascode the device to vss works at about five times the VDS of the device
    to the tail, so at equal gate voltages it carries more. The two devices are solved at their
    own drain voltages, the device to vss at the dump drain.
    """
    source = cmref + tables.point("pmos", corner, sizes.steering.w, sizes.steering.l,
                                  (1 - fraction) * trim, 0.0).vgs
    for _ in range(4):
        to_vss = at_drain(tables, "pmos", corner, sizes.steering, (1 - fraction) * trim, source - dump_drain)
        source = cmref + to_vss.vgs
    to_tail = at_drain(tables, "pmos", corner, sizes.steering, fraction * trim, source - tail_node)
    return to_tail, to_vss, source


def imbalance(point):
    """Return the systematic tail imbalance, PMOS over NMOS, as a fraction of 2 IB."""
    return sum(point.terms.values())


def current_sigma(tables, kind, corner, size, current, avt, kit=None, units=1, vsb=0.0):
    """Return one sigma of the relative current error of a group of units at a fixed gate voltage.

    Each unit is its own instance and draws its threshold, current factor, width and length once
    (design review, finding 34), so a group of n units has 1 / sqrt(n) of a unit's error. avt is the
    threshold constant in V um, taken through gm / ID, and current is the group's. The current factor
    is taken to carry one to one into the current, and the width as W alone, since the tables hold one
    width. The length is taken through the tables' currents at the neighbouring lengths and the same
    gate voltage, because the threshold of these devices moves with L. Over gm / ID the figure is the
    sigma of the gate voltage at a fixed current. kit is a KitMismatch, the kit's library when None.
    """
    constants = (read_kit_constants() if kit is None else kit).device(kind)
    lengths = sorted(LENGTHS[kind])
    if size.l not in lengths:
        raise ValueError(f"sizing: {kind} length {size.l:g} um is not a length of the tables "
                         f"({', '.join(f'{length:g}' for length in lengths)} um)")
    point = tables.point(kind, corner, size.w, size.l, current / units, vsb)
    area = size.w * size.l

    # Length sensitivity at a fixed gate voltage, from the table's neighbouring lengths
    index = lengths.index(size.l)
    short, long = lengths[max(index - 1, 0)], lengths[min(index + 1, len(lengths) - 1)]

    def log_current(length):
        return tables.log_current(kind, corner, length, vsb, point.vgs) + math.log(size.w / length)

    sensitivity = (log_current(long) - log_current(short)) / math.log(long / short)

    # Threshold, current factor, width and length of one unit
    threshold = point.gm_id * avt / math.sqrt(area)
    factor = constants.current_factor / math.sqrt(area)
    width = constants.width / (size.w * 1e-6)
    length = sensitivity * constants.length / (size.l * 1e-6)
    return math.sqrt((threshold ** 2 + factor ** 2 + width ** 2 + length ** 2) / units)


def random_imbalance(tables, sizes, corner, ib, constants, kit=None):
    """Return one sigma of the random tail imbalance, as a fraction of 2 IB.

    constants holds the threshold constants (NMOS, PMOS) in V um, and kit the kit's other terms (see
    current_sigma). The bias diode is common to the NMOS tail and the flip branch, so it cancels; the
    PMOS diode sets both the main tail and the trim source.
    """
    avt_n, avt_p = constants
    unit_n = current_sigma(tables, "nmos", corner, sizes.nmos_unit, ib / sizes.bias_diode_units, avt_n, kit)
    unit_p = current_sigma(tables, "pmos", corner, sizes.pmos_unit, ib / sizes.pmos_diode_units, avt_p, kit)
    t = sizes.trim_fraction
    nmos = unit_n ** 2 * (1 / sizes.nmos_tail_units + 1 / sizes.flip_units)
    pmos = unit_p ** 2 * (1 / sizes.pmos_diode_units
                          + (1 - t / 2) ** 2 / sizes.pmos_tail_units
                          + (t / 2) ** 2 / sizes.trim_units)
    return math.sqrt(nmos + pmos)


def trim_check(systematic, random_three_sigma, trim_range):
    """Return (used, passed): the trim range that the imbalance asks and whether it fits."""
    used = abs(systematic) + random_three_sigma
    return used, used <= trim_range


def fraction_range(systematic, random_three_sigma, t):
    """Return the least and greatest share f that the imbalance asks of the steering pair."""
    low = 0.5 - (systematic + random_three_sigma) / t
    high = 0.5 - (systematic - random_three_sigma) / t
    return low, high


def saturation_check(margins, limit=SATURATION_LIMIT):
    """Return (device, margin, passed) of the least saturation margin."""
    if not margins:
        raise ValueError("sizing: no saturation margin to judge")
    device = min(margins, key=margins.get)
    return device, margins[device], margins[device] >= limit


# Headroom

def headroom(tables, sizes, corner, vdd=HEADROOM_VDD, ib=HEADROOM_IB, vd=INPUT_SWING, well_on_vdd=False):
    """Return (NMOS, PMOS) headroom: the input voltage left above VGS + VDsat of the tail.

    Each pair needs abs(VGS) + VDsat(tail) at most vcm - vd / 2 (NMOS) or vdd - vcm - vd / 2 (PMOS),
    with VGS that of the device at the lower input (NMOS) or the higher one (PMOS). well_on_vdd
    puts the PMOS pair's well on vdd instead of its tail node.
    """
    check_corner(corner)
    vcm = vdd / 2
    inputs = (vcm + vd / 2, vcm - vd / 2)
    t = sizes.trim_fraction
    source_n, _ = pair_currents(tables, "nmos", corner, sizes.nmos_pair, inputs, 2 * ib)
    tail_n = device_point(tables, "nmos", corner, sizes.nmos_unit, sizes.nmos_tail_units, 2 * ib)
    source_p, _ = pair_currents(tables, "pmos", corner, sizes.pmos_pair, inputs, 2 * ib,
                                well=vdd if well_on_vdd else None)
    tail_p = device_point(tables, "pmos", corner, sizes.pmos_unit, sizes.pmos_tail_units, 2 * ib * (1 - t / 2))
    nmos_need = (min(inputs) - source_n) + tail_n.vdsat
    pmos_need = (source_p - max(inputs)) + tail_p.vdsat
    return (vcm - vd / 2) - nmos_need, (vdd - vcm - vd / 2) - pmos_need


def headroom_check(left):
    """Return whether a headroom is met (at least 0 V left)."""
    return left >= 0


# Offset, flatness, gm and beta

def offset_three_sigma(tables, sizes, corner, ib, constants):
    """Return the A-cell input offset at 3 sigma, (gN dVn + gP dVp) / (gN + gP)."""
    avt_n, avt_p = constants
    vcm = CORNERS[check_corner(corner)][2] / 2
    _, (current_n, _) = pair_currents(tables, "nmos", corner, sizes.nmos_pair, (vcm, vcm), 2 * ib)
    source_n, _ = pair_currents(tables, "nmos", corner, sizes.nmos_pair, (vcm, vcm), 2 * ib)
    gn = tables.point("nmos", corner, sizes.nmos_pair.w, sizes.nmos_pair.l, current_n, source_n).gm
    gp = tables.point("pmos", corner, sizes.pmos_pair.w, sizes.pmos_pair.l, ib, 0.0).gm
    pair_n = math.sqrt(2) * avt_n / math.sqrt(sizes.nmos_pair.w * sizes.nmos_pair.l)
    pair_p = math.sqrt(2) * avt_p / math.sqrt(sizes.pmos_pair.w * sizes.pmos_pair.l)
    return 3 * math.hypot(gn * pair_n, gp * pair_p) / (gn + gp)


def flatness(tables, sizes, corner, ib=FLATNESS_IB, swing=FLATNESS_SWING, points=11):
    """Return the largest deviation of the slope gm(vd) from gm(0) over plus or minus swing, in %."""
    centre = cell_gm(tables, sizes, corner, ib, 0.0)
    worst = 0.0
    for k in range(points):
        vd = -swing + 2 * swing * k / (points - 1)
        worst = max(worst, abs(cell_gm(tables, sizes, corner, ib, vd) / centre - 1))
    return 100 * worst


def output_conductance(tables, sizes, corner, ib):
    """Return the conductance of one cell output: half the gds of one device of each pair."""
    vcm = CORNERS[check_corner(corner)][2] / 2
    source_n, _ = pair_currents(tables, "nmos", corner, sizes.nmos_pair, (vcm, vcm), 2 * ib)
    gds_n = tables.point("nmos", corner, sizes.nmos_pair.w, sizes.nmos_pair.l, ib, source_n).gds
    gds_p = tables.point("pmos", corner, sizes.pmos_pair.w, sizes.pmos_pair.l, ib, 0.0).gds
    return (gds_n + gds_p) / 2


def beta(tables, sizes, corner, ratio, ibd=20e-6, first_width=None):
    """Return beta = gmC / (gmD + the conductances of both cells at w).

    first_width gives M1 of cell C a width of its own (the planted fault of the specification).
    """
    ibc = ratio * ibd
    gm_c = cell_gm(tables, sizes, corner, ibc, nmos_first_width=first_width)
    gm_d = cell_gm(tables, sizes, corner, ibd)
    load = output_conductance(tables, sizes, corner, ibc) + output_conductance(tables, sizes, corner, ibd)
    return gm_c / (gm_d + load)


def beta_ratio(tables, sizes, corner="tt", target=BETA_TARGET, ibd=20e-6):
    """Return the current ratio r = IBC / IBD that gives beta = target at one corner."""
    return brentq(lambda ratio: beta(tables, sizes, corner, ratio, ibd) - target, 1.0, 4.0, xtol=1e-6)


def spread(values):
    """Return (max - min) / the first value."""
    values = list(values)
    return (max(values) - min(values)) / values[0]


def worst(values, pick=min):
    """Return (key, value) of the worst entry of a dict, picked by min or max."""
    if not values:
        raise ValueError("sizing: nothing to pick a worst value from")
    key = pick(values, key=values.get)
    return key, values[key]


# Pair width

# Candidate NMOS pair widths in um at the pair length; the PMOS pair keeps its width ratio
PAIR_WIDTHS = (4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 16.0, 32.0, 64.0)


def scale_pairs(sizes, scale):
    """Return the sizes with both pairs scaled, the cascodes and steering pair following them.

    The flip cascode runs at the NMOS pair's current density, the steering pair and the dump
    cascode at the PMOS pair's, so each scales with its pair.
    """
    def times(size):
        return Size(size.w * scale, size.l)
    return replace(sizes, nmos_pair=times(sizes.nmos_pair), pmos_pair=times(sizes.pmos_pair),
                   cascode=None if sizes.cascode is None else times(sizes.cascode),
                   steering=times(sizes.steering),
                   dump_cascode=None if sizes.dump_cascode is None else times(sizes.dump_cascode))


def pair_table(tables, sizes, constants, supply, widths=PAIR_WIDTHS):
    """Return {NMOS pair width: (worst flatness in %, worst offset at 3 sigma, gm per supply current at 80 uA)}."""
    table = {}
    for width in widths:
        scaled = scale_pairs(sizes, width / sizes.nmos_pair.w)
        flat = max(flatness(tables, scaled, corner) for corner in CORNERS)
        offset = max(offset_three_sigma(tables, scaled, corner, 20e-6, constants) for corner in CORNERS)
        efficiency = cell_gm(tables, scaled, "tt", 80e-6) / supply(80e-6)
        table[width] = (flat, offset, efficiency)
    return table


def pick_pair_width(table, flatness_goal=FLATNESS_LIMIT / FLATNESS_BENCH_RATIO, offset_goal=OFFSET_GOAL):
    """Return the widest pair whose flatness and offset stay within their goals; fail when none does."""
    within = [width for width, (flat, offset, _) in table.items() if flat <= flatness_goal and offset <= offset_goal]
    if not within:
        raise ValueError(f"sizing: no pair width keeps the gm flatness within {flatness_goal:g} % and the "
                         f"offset within {offset_goal * 1e3:g} mV")
    return max(within)


# Supply current

def cell_supply(sizes, ib):
    """Return one cell's supply current: bias diode, flip branch, PMOS tail and trim."""
    t = sizes.trim_fraction
    return ib + ib + 2 * ib * (1 - t / 2) + 2 * ib * t


# Report

def main(argv=None):
    """Print the FCS tables."""
    from grismo.sizing import report
    return report.main(["fcs"] + list(sys.argv[1:] if argv is None else argv))


if __name__ == "__main__":
    sys.exit(main())

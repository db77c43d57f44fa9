"""DDGA parameter objects"""

import math
from dataclasses import dataclass, fields

from grismo.params import GRID_NM, MODEL_LIMITS, MODEL_MAXIMA, ROW_DEVICES_MAX, check_name, check_whole, to_grid
from grismo.sizing.device import WIDTH_MAX_UM

# Widest finger that the netlist draws, in nm, as the sizing's tables and well estimates assume
FINGER_MAX_NM = 5000

# Fingers of one device: a device with more than a row holds can't be drawn as one row
FINGERS_MAX = ROW_DEVICES_MAX

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


@dataclass(frozen=True)
class Device:
    """One instance of a kit MOS device: model, total width and length in um, and fingers."""

    model: str
    w: float
    l: float
    fingers: int

    def __post_init__(self):
        if not isinstance(self.model, str) or self.model not in MODELS.values():
            raise ValueError(f"model: {self.model!r} is not one of {', '.join(MODELS.values())}")
        check_whole(self, "fingers")
        if self.fingers < 1:
            raise ValueError(f"fingers: {self.fingers} is not a positive whole number")
        if self.fingers > FINGERS_MAX:
            raise ValueError(f"fingers: {self.fingers} fingers are over the {FINGERS_MAX} that a row holds")

        # Total width within the widest group of the sizing
        width = total_width(self.w)

        # Each finger within the model's range and on the grid
        if width % self.fingers or (width // self.fingers) % GRID_NM:
            raise ValueError(f"fingers: {self.w} um in {self.fingers} fingers puts a finger off the {GRID_NM} nm grid")
        finger = width // self.fingers
        least, most = MODEL_LIMITS[self.model]["w"], MODEL_MAXIMA[self.model]["w"]
        if not least <= finger <= most:
            raise ValueError(f"w: {self.w} um in {self.fingers} fingers gives fingers of {finger / 1000:g} um,"
                             f" outside the {self.model} range of {least / 1000:g} to {most / 1000:g} um")
        length = to_grid(self.l, "l")
        least, most = MODEL_LIMITS[self.model]["l"], MODEL_MAXIMA[self.model]["l"]
        if not least <= length <= most:
            raise ValueError(f"l: {self.l} um is outside the {self.model} range of {least / 1000:g} to"
                             f" {most / 1000:g} um")

    @classmethod
    def of(cls, kind, size):
        """Return the device of a sizing Size, in the fewest fingers of at most 5 um that stay on the grid."""
        if kind not in MODELS:
            raise ValueError(f"kind: {kind!r} is not nmos or pmos")
        for name in ("w", "l"):
            if not hasattr(size, name):
                raise ValueError(f"size: {size!r} has no {name}")
        width = total_width(size.w)

        # Take the fewest fingers that stay on the grid and within the model's least width
        least = MODEL_LIMITS[MODELS[kind]]["w"]
        for fingers in range(max(1, math.ceil(width / FINGER_MAX_NM)), FINGERS_MAX + 1):
            if width % fingers == 0 and (width // fingers) % GRID_NM == 0 and width // fingers >= least:
                return cls(MODELS[kind], size.w, size.l, fingers)
        raise ValueError(f"w: {size.w} um splits into no {FINGERS_MAX} fingers or fewer of {least / 1000:g} to"
                         f" {FINGER_MAX_NM / 1000:g} um on the {GRID_NM} nm grid")

    @property
    def kind(self):
        return "nmos" if self.model == MODELS["nmos"] else "pmos"

    def line(self, name, drain, gate, source, bulk):
        """Return the SPICE instance line of this device."""
        return f"X{name} {drain} {gate} {source} {bulk} {self.model} w={self.w:g}u l={self.l:g}u ng={self.fingers}"


def total_width(w):
    """Return a device's total width in nm, or refuse one that is not positive or is over the widest group."""
    width = to_grid(w, "w")
    if width <= 0:
        raise ValueError(f"w: {w} um is not a positive total width")
    if width > WIDTH_MAX_UM * 1000:
        raise ValueError(f"w: the total width {w} um is over the {WIDTH_MAX_UM:g} um of the sizing's widest group")
    return width


def check_devices(params, kinds):
    """Reject a field that is not a Device of the expected kind; kinds is {field: "nmos" or "pmos"}."""
    for key, kind in kinds.items():
        device = getattr(params, key)
        if not isinstance(device, Device):
            raise ValueError(f"{key}: {device!r} is not a Device")
        if device.kind != kind:
            raise ValueError(f"{key}: {device.model} is not an {kind.upper()} device")


def check_units(params, keys):
    """Reject a unit count that is not a whole number from 1 to the devices a row holds."""
    for key in keys:
        count = check_whole(params, key)
        if count < 1:
            raise ValueError(f"{key}: {count} is not a positive whole number")
        if count > ROW_DEVICES_MAX:
            raise ValueError(f"{key}: {count} units are over the {ROW_DEVICES_MAX} devices that a row holds")


def check_centre(params, keys, array):
    """Reject groups of one array of which more than one is odd.

    A group on the array's centroid needs an even unit count or the centre unit, and only one
    group can have the centre.
    """
    odd = [key for key in keys if getattr(params, key) % 2]
    if len(odd) > 1:
        raise ValueError(f"{odd[-1]}: the {array} would hold {len(odd)} groups of odd unit counts"
                         f" ({', '.join(odd)}), and only one can take the centre unit")


@dataclass(frozen=True)
class Fcs:
    """Floating current source cell: both pairs, both bias mirrors, the trim, steering pair and cascodes."""

    name: str
    nmos_pair: Device
    pmos_pair: Device
    nmos_unit: Device
    pmos_unit: Device
    bias_diode_units: int
    nmos_tail_units: int
    flip_units: int
    pmos_diode_units: int
    pmos_tail_units: int
    trim_units: int
    flip_cascode: Device
    steering: Device
    dump_cascode: Device

    NMOS = ("nmos_pair", "nmos_unit", "flip_cascode")
    PMOS = ("pmos_pair", "pmos_unit", "steering", "dump_cascode")
    NMOS_GROUPS = ("bias_diode_units", "nmos_tail_units", "flip_units")
    PMOS_GROUPS = ("pmos_diode_units", "pmos_tail_units", "trim_units")

    def __post_init__(self):
        check_name(self.name)
        check_devices(self, {**{key: "nmos" for key in self.NMOS}, **{key: "pmos" for key in self.PMOS}})
        check_units(self, self.NMOS_GROUPS + self.PMOS_GROUPS)

        # Unit ratios of equation (3): 2 IB a tail, IB a flip branch, t = trim over tail
        if self.nmos_tail_units != 2 * self.bias_diode_units:
            raise ValueError(f"nmos_tail_units: {self.nmos_tail_units} units don't carry 2 IB beside a bias diode"
                             f" of {self.bias_diode_units}")
        if self.flip_units != self.bias_diode_units:
            raise ValueError(f"flip_units: {self.flip_units} units don't carry IB beside a bias diode"
                             f" of {self.bias_diode_units}")
        if 2 * self.pmos_tail_units + self.trim_units != 4 * self.pmos_diode_units:
            raise ValueError(f"pmos_tail_units: {self.pmos_tail_units} units and half of {self.trim_units} trim"
                             f" units don't carry 2 IB beside a PMOS diode of {self.pmos_diode_units}")
        check_centre(self, self.NMOS_GROUPS, "NMOS mirror array")
        check_centre(self, self.PMOS_GROUPS, "PMOS mirror array")

    @property
    def trim_fraction(self):
        """Return t, the trim current over the tail current."""
        return self.trim_units / (2 * self.pmos_diode_units)


@dataclass(frozen=True)
class CmfbAmplifier:
    """Differential-difference sense amplifier with the cmref copy pair and its tail array."""

    name: str
    input: Device
    load: Device
    tail_unit: Device
    bias_units: int
    tail_units: int

    GROUPS = ("bias_units", "tail_units")

    def __post_init__(self):
        check_name(self.name)
        check_devices(self, {"input": "nmos", "load": "pmos", "tail_unit": "nmos"})
        check_units(self, self.GROUPS)

        # Three tails of one count beside the ibcm diode
        if self.tail_units % 2:
            raise ValueError(f"tail_units: the tail array would hold 3 groups of {self.tail_units} units, odd, and"
                             " only one group can take the centre unit")


@dataclass(frozen=True)
class Ddga:
    """The DDGA: four identical FCS cells and the CMFB amplifier."""

    name: str
    fcs: Fcs
    amplifier: CmfbAmplifier

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.fcs, Fcs):
            raise ValueError(f"fcs: {self.fcs!r} is not an Fcs")
        if not isinstance(self.amplifier, CmfbAmplifier):
            raise ValueError(f"amplifier: {self.amplifier!r} is not a CmfbAmplifier")

        # One file holds all three subcircuits, so their names must differ
        names = {"fcs": self.fcs.name, "amplifier": self.amplifier.name}
        for key, name in names.items():
            if name == self.name:
                raise ValueError(f"name: {self.name!r} is the name of the {key} subcircuit too")
        if self.fcs.name == self.amplifier.name:
            raise ValueError(f"amplifier: its name {self.amplifier.name!r} is the FCS cell's too")


def from_sizing(fcs_sizes=None, sense_sizes=None, name="ddga"):
    """Return the Ddga that the sizing's FcsSizes and SenseSizes describe (the sizing's choice by default)."""
    from grismo.sizing.cmfb import SenseSizes
    from grismo.sizing.fcs import FcsSizes

    fcs_sizes = FcsSizes() if fcs_sizes is None else fcs_sizes
    sense_sizes = SenseSizes() if sense_sizes is None else sense_sizes
    if not isinstance(fcs_sizes, FcsSizes):
        raise ValueError(f"fcs_sizes: {fcs_sizes!r} is not the sizing's FcsSizes")
    if not isinstance(sense_sizes, SenseSizes):
        raise ValueError(f"sense_sizes: {sense_sizes!r} is not the sizing's SenseSizes")
    for key in ("cascode", "dump_cascode"):
        if getattr(fcs_sizes, key) is None:
            raise ValueError(f"{key}: the sizing leaves it out, and the DDGA needs it (design review,"
                             f" finding {19 if key == 'cascode' else 31})")

    # FCS devices and unit counts
    counts = {field.name: getattr(fcs_sizes, field.name) for field in fields(Fcs)
              if field.name.endswith("_units")}
    cell = Fcs(
        name="fcs",
        nmos_pair=sized("nmos_pair", "nmos", fcs_sizes.nmos_pair),
        pmos_pair=sized("pmos_pair", "pmos", fcs_sizes.pmos_pair),
        nmos_unit=sized("nmos_unit", "nmos", fcs_sizes.nmos_unit),
        pmos_unit=sized("pmos_unit", "pmos", fcs_sizes.pmos_unit),
        flip_cascode=sized("cascode", "nmos", fcs_sizes.cascode),
        steering=sized("steering", "pmos", fcs_sizes.steering),
        dump_cascode=sized("dump_cascode", "pmos", fcs_sizes.dump_cascode),
        **counts,
    )
    amplifier = CmfbAmplifier(
        name="cmfb_amplifier",
        input=sized("input", "nmos", sense_sizes.input),
        load=sized("load", "pmos", sense_sizes.load),
        tail_unit=sized("tail_unit", "nmos", sense_sizes.tail_unit),
        bias_units=sense_sizes.bias_units,
        tail_units=sense_sizes.tail_units,
    )
    return Ddga(name=name, fcs=cell, amplifier=amplifier)


def sized(key, kind, size):
    """Return the Device of one sizing field, or raise an error that names the field."""
    try:
        return Device.of(kind, size)
    except ValueError as problem:
        raise ValueError(f"{key}: {problem}") from None

"""DDGA operating point"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from grismo.ddga import netlist
from grismo.ddga.params import from_sizing
from grismo.sizing.fcs import IB_POINTS
from grismo.sizing.tables import CORNERS, KIT_MODELS

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
"""

# Bias of the CMFB amplifier, and the return of vret as in the benches
IBCM = 40e-6
VRET_RESISTOR = 1e3

# Modes of the z pins: loop (a floating resistor between zp and zn, the CMFB sets the common mode),
# held (each z pin on vcm through a 0 V meter) and driven (zp and zn at vcm plus and minus vz)
MODES = ("loop", "held", "driven")

TIMEOUT_S = 120

# Input pins of the DDGA, each on vcm plus its offset in V
INPUTS = ("p1", "n1", "p2", "n2")
BIAS_PINS = ("iba", "ibb", "ibc", "ibd", "ibcm")

# IB range of the command, in uA: the sizing's bias points at both ends
IB_RANGE_UA = (min(IB_POINTS) * 1e6, max(IB_POINTS) * 1e6)


class OperatingError(RuntimeError):
    """An operating point that ngspice could not find or that could not be read."""


@dataclass(frozen=True)
class Setting:
    """One DC operating point of the DDGA bench."""

    corner: str = "tt"
    iba: float = 20e-6
    ibb: float = 20e-6
    ibc: float = 20e-6
    ibd: float = 20e-6
    ibcm: float = IBCM
    mode: str = "loop"
    resistor: float = 4e3
    inputs: tuple = (("p1", 0.0), ("n1", 0.0), ("p2", 0.0), ("n2", 0.0))
    vz: float = 0.0
    equal_gates: bool = False
    seed: int = 0
    vdd: float = None
    temp: float = None

    def __post_init__(self):
        if self.corner not in CORNERS:
            raise ValueError(f"corner: {self.corner!r} is not one of {', '.join(CORNERS)}")
        if self.mode not in MODES:
            raise ValueError(f"mode: {self.mode!r} is not one of {', '.join(MODES)}")

        # Bias currents, resistor and supply positive and finite
        for key in BIAS_PINS + ("resistor",) + (("vdd",) if self.vdd is not None else ()):
            value = getattr(self, key)
            if not is_number(value) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{key}: {value!r} is not a positive finite number")
        if self.temp is not None and (not is_number(self.temp) or not math.isfinite(self.temp)
                                      or self.temp < -273.15):
            raise ValueError(f"temp: {self.temp!r} is not a temperature in C")
        if not is_number(self.vz) or not math.isfinite(self.vz) or abs(self.vz) >= self.supply / 2:
            raise ValueError(f"vz: {self.vz!r} is not a finite voltage within half the supply")
        if not isinstance(self.seed, int) or isinstance(self.seed, bool) or self.seed < 0:
            raise ValueError(f"seed: {self.seed!r} is not a whole number from 0")

        # Keep every input not named at vcm
        object.__setattr__(self, "inputs", full_inputs(self.inputs, self.supply))
        if self.equal_gates and self.mode == "loop":
            raise ValueError("equal_gates: with cmfb off the steering gates the loop is open; hold the z pins")

    @property
    def supply(self):
        return CORNERS[self.corner][2] if self.vdd is None else self.vdd

    @property
    def temperature(self):
        return CORNERS[self.corner][1] if self.temp is None else self.temp


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def full_inputs(inputs, supply):
    """Return ((pin, offset) of all four inputs in order), the ones not named at 0 V from vcm."""
    try:
        pairs = [tuple(pair) for pair in inputs]
    except TypeError:
        raise ValueError(f"inputs: {inputs!r} is not a list of (pin, offset) pairs") from None
    offsets = {}
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"inputs: {pair!r} is not a (pin, offset) pair")
        pin, offset = pair
        if pin not in INPUTS:
            raise ValueError(f"inputs: {pin!r} is not one of {', '.join(INPUTS)}")
        if pin in offsets:
            raise ValueError(f"inputs: {pin} is given twice")
        if not is_number(offset) or not math.isfinite(offset) or abs(offset) >= supply / 2:
            raise ValueError(f"inputs: the offset {offset!r} of {pin} is not a finite voltage within half the supply")
        offsets[pin] = offset
    return tuple((pin, offsets.get(pin, 0.0)) for pin in INPUTS)


# Devices and probes
def devices(ddga):
    """Return [(cell letter or "CM", instance name, model)] of every device of the DDGA."""
    found = []
    for letter in netlist.CELLS:
        for line in netlist.fcs_lines(ddga.fcs):
            if line.startswith("X"):
                found.append((letter, line.split()[0], line.split()[5]))
    for line in netlist.amplifier_lines(ddga.amplifier):
        if line.startswith("X"):
            found.append(("CM", line.split()[0], line.split()[5]))
    return found


def deck(setting, ddga=None, cells=CELLS):
    """Return the ngspice deck of one operating point, and the prefix of the DDGA's instances."""
    ddga = from_sizing() if ddga is None else ddga
    process, _, _ = CORNERS[setting.corner]
    library = f"mos_{process}_mismatch" if setting.seed else f"mos_{process}"
    vdd = setting.supply
    lines = [f"* DDGA operating point at {setting.corner}, {setting.mode}",
             f".lib {KIT_MODELS}/models/cornerMOShv.lib {library}",
             f".temp {setting.temperature:g}"]
    if setting.seed:
        lines.append(f".option seed={setting.seed}")

    # Supplies, reference, vret return, bias currents from vdd
    lines += [f"Vdd vdd 0 {vdd:g}", f"Vcm cm 0 {vdd / 2:g}", "Vmvcm cm vcm_pin 0",
              f"Vret2 vret_mid 0 {vdd / 2:g}", f"Rret vret vret_mid {VRET_RESISTOR:g}",
              "Vmo o cm 0"]
    for pin in ("iba", "ibb", "ibc", "ibd", "ibcm"):
        lines.append(f"I{pin} vdd {pin} {getattr(setting, pin):g}")
    for pin, offset in setting.inputs:
        lines.append(f"V{pin} {pin} 0 {vdd / 2 + offset:g}")

    # z pins
    if setting.mode == "loop":
        lines.append(f"Rz zp zn {setting.resistor:g}")
    elif setting.mode == "held":
        lines += ["Vmzp zp cm 0", "Vmzn zn cm 0"]
    else:
        lines += [f"Vzp zp 0 {vdd / 2 + setting.vz:g}", f"Vzn zn 0 {vdd / 2 - setting.vz:g}"]

    # The DDGA from its committed netlist, or its instances at the top with A and B steering on cmref
    ports = {name: name for name in netlist.DDGA_PORTS}
    ports.update({"vcm": "vcm_pin", "vss": "0"})
    if setting.equal_gates:
        text = "\n".join(netlist.subcircuit(ddga.fcs.name, netlist.FCS_PORTS, netlist.fcs_lines(ddga.fcs))
                         + netlist.subcircuit(ddga.amplifier.name, netlist.AMPLIFIER_PORTS,
                                              netlist.amplifier_lines(ddga.amplifier)))
        lines.append(text)
        body = netlist.ddga_lines(ddga, nets={**ports, "cmfb": "cmfb", "cmref": "cmref"},
                                  cell_nets={"A": {"cmfb": "cmref"}, "B": {"cmfb": "cmref"}})
        lines += body
        prefix = ""
    else:
        path = Path(cells) / "ddga.spice"
        if not path.is_file():
            raise OperatingError(f"no netlist at {path} (run make netlists)")
        lines.append(f".include {path}")
        lines.append(f"XDDGA {' '.join(ports[name] for name in netlist.DDGA_PORTS)} {ddga.name}")
        prefix = "xddga."
    return lines, prefix


def probes(ddga, prefix, setting):
    """Return the expressions that the deck prints: node voltages, source currents and device figures."""
    printed = ["v(zp)", "v(zn)", "v(w)", "v(o)", "v(vret)", "v(vcm_pin)", "i(vdd)", "i(vmvcm)", "i(vret2)",
               "i(vmo)"]
    if setting.mode == "held":
        printed += ["i(vmzp)", "i(vmzn)"]
    printed += [f"v({prefix}cmfb)", f"v({prefix}cmref)"]
    for letter, name, model in devices(ddga):
        for quantity in ("vds", "vdss", "ids", "gm"):
            printed.append(f"@n.{device_path(prefix, letter, name)}.n{model}[{quantity}]")
    return printed


def device_path(prefix, letter, name):
    """Return the ngspice path of a device of cell A to D, or of the CMFB amplifier (letter CM)."""
    return f"{prefix}x{letter.lower()}.{name.lower()}"


NUMBER = re.compile(r"^(\S+) = (\S+)$")


def run(setting, ddga=None, cells=CELLS, folder=None):
    """Run one operating point in its own folder; return its Point."""
    ddga = from_sizing() if ddga is None else ddga
    lines, prefix = deck(setting, ddga, cells)
    printed = probes(ddga, prefix, setting)
    lines += [".control", "op"] + [f"print {name}" for name in printed] + [".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="ddga_op_", dir=folder) as work:
        work = Path(work)
        (work / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT_MODELS / "osdi"))
        (work / "op.sp").write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise OperatingError(f"{setting}: ngspice took over {TIMEOUT_S} s") from None
        except FileNotFoundError:
            raise OperatingError("ngspice is not on PATH") from None
    values = {}
    for line in result.stdout.splitlines():
        match = NUMBER.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise OperatingError(f"{setting}: ngspice printed {line.strip()!r}") from None
    missing = [name for name in printed if name.lower() not in values]
    if result.returncode != 0 or missing:
        tail = (result.stdout + result.stderr)[-1500:]
        raise OperatingError(f"{setting}: ngspice gave no value for {len(missing)} of {len(printed)} probes"
                             f" (first {missing[:1]}), exit {result.returncode}:\n{tail}")
    return Point(setting=setting, values=values, prefix=prefix, ddga=ddga)


def run_all(settings, ddga=None, jobs=None, cells=CELLS):
    """Run several operating points, one ngspice thread each, jobs at a time; return them in order."""
    jobs = jobs or max(1, (os.cpu_count() or 2) // 2)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda setting: run(setting, ddga, cells), settings))


@dataclass
class Point:
    """The printed figures of one operating point."""

    setting: Setting
    values: dict
    prefix: str
    ddga: object

    def v(self, node):
        return self.values[f"v({node})"]

    def device(self, letter, name, quantity):
        """Return one printed figure (vds, vdss, ids or gm) of one device of one cell."""
        models = {(cell, instance): model for cell, instance, model in devices(self.ddga)}
        if (letter, name) not in models:
            raise KeyError(f"no device {name} in cell {letter}")
        return self.values[f"@n.{device_path(self.prefix, letter, name)}.n{models[(letter, name)]}[{quantity}]"]

    @property
    def vcm(self):
        return self.setting.supply / 2

    @property
    def z_common_mode(self):
        """Return (v(zp) + v(zn)) / 2 - v(vcm)."""
        return (self.v("zp") + self.v("zn")) / 2 - self.vcm

    @property
    def supply_current(self):
        return -self.values["i(vdd)"]

    @property
    def vcm_current(self):
        """Return the current into the block's vcm pin, metered at the pin."""
        return self.values["i(vmvcm)"]

    @property
    def vret_current(self):
        """Return the current out of the block's vret pin into its return."""
        return self.values["i(vret2)"]

    @property
    def o_current(self):
        """Return the current into the block's o pin, from its return to vcm."""
        return -self.values["i(vmo)"]

    def fraction(self, letter):
        """Return the steering fraction f of one cell: the trim share that goes into its tail node."""
        tail = abs(self.device(letter, "XSTEERTAIL", "ids"))
        dump = abs(self.device(letter, "XSTEERDUMP", "ids"))
        return tail / (tail + dump)

    def saturation(self):
        """Return {(cell, instance): abs(VDS) - abs(VDsat)} of every device."""
        return {(letter, name): abs(self.device(letter, name, "vds")) - abs(self.device(letter, name, "vdss"))
                for letter, name, _ in devices(self.ddga)}

    def least_margin(self):
        """Return ((cell, instance), margin) of the device with the least saturation margin."""
        margins = self.saturation()
        worst = min(sorted(margins), key=margins.get)
        return worst, margins[worst]


def loop_resistor(ib, corner="tt"):
    """Return the floating resistor between zp and zn that makes gm R about 1 for one cell at ib."""
    from grismo.sizing.device import Tables
    from grismo.sizing.fcs import FcsSizes, cell_gm
    return round(1 / cell_gm(Tables(), FcsSizes(), corner, ib), -1)


# Bias points of the netlist tests: IBA, IBB, IBC and IBD in uA
POINTS = {
    "5 uA": (5, 5, 5, 5),
    "20 uA": (20, 20, 20, 20),
    "80 uA": (80, 80, 80, 80),
    "AB 80, CD 5 uA": (80, 80, 5, 5),
    "AB 5, CD 80 uA": (5, 5, 80, 80),
}


def point_setting(corner, point, **change):
    """Return the loop setting of one corner and bias point, with the resistor for IBA."""
    iba, ibb, ibc, ibd = (value * 1e-6 for value in POINTS[point])
    return Setting(corner=corner, iba=iba, ibb=ibb, ibc=ibc, ibd=ibd, resistor=loop_resistor(iba), **change)


def groups(margins):
    """Return {(cell, group): (units, least margin)}, one group for the units of a matched group."""
    found = {}
    for (letter, name), margin in margins.items():
        base = name.rstrip("0123456789") if name.rstrip("0123456789") in UNIT_GROUPS else name
        units, least = found.get((letter, base), (0, margin))
        found[(letter, base)] = (units + 1, min(least, margin))
    return found


UNIT_GROUPS = ("XNDIODE", "XNTAIL", "XNFLIP", "XPDIODE", "XPTAIL", "XPTRIM", "XTBIAS", "XTAILP", "XTAILN", "XTAILC")


def summary(point):
    """Return the lines of the operating point summary."""
    setting = point.setting
    lines = [f"operating point: ddga at {setting.corner}, VDD {setting.supply:g} V, {setting.temperature:g} C,"
             f" IBA to IBD {setting.iba * 1e6:g}, {setting.ibb * 1e6:g}, {setting.ibc * 1e6:g},"
             f" {setting.ibd * 1e6:g} uA, ibcm {setting.ibcm * 1e6:g} uA,"
             f" {setting.resistor / 1e3:g} kOhm between zp and zn",
             f"  {'figure':36} {'value':>12}",
             f"  {'z common mode - v(vcm)':36} {point.z_common_mode * 1e3:9.3f} mV",
             f"  {'v(zp) - v(zn)':36} {(point.v('zp') - point.v('zn')) * 1e3:9.3f} mV",
             f"  {'v(w) - v(vcm)':36} {(point.v('w') - point.vcm) * 1e3:9.3f} mV",
             f"  {'v(o), returned to vcm by a meter':36} {point.v('o'):9.4f} V",
             f"  {'current into o':36} {point.o_current * 1e6:9.3f} uA",
             f"  {'current into vcm, at the pin':36} {point.vcm_current * 1e9:9.3f} nA",
             f"  {'current out of vret':36} {point.vret_current * 1e6:9.3f} uA",
             f"  {'supply current, bias inputs included':36} {point.supply_current * 1e6:9.2f} uA",
             f"  {'cmfb':36} {point.v(point.prefix + 'cmfb'):9.4f} V",
             f"  {'cmref':36} {point.v(point.prefix + 'cmref'):9.4f} V"]
    for letter in netlist.CELLS:
        lines.append(f"  {'steering fraction f, cell ' + letter:36} {point.fraction(letter):9.4f}")
    lines.append(f"  {'cell':4} {'device or group':16} {'units':>5} {'least VDS - VDsat (mV)':>23}")
    for (letter, name), (units, margin) in sorted(groups(point.saturation()).items(), key=lambda item: item[1][1]):
        lines.append(f"  {letter:4} {name[1:]:16} {units:5} {margin * 1e3:23.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the DDGA's operating point at tt from its schematic")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--ib", type=float, default=20.0, help="every IB, in uA")
    args = parser.parse_args(argv)
    if not math.isfinite(args.ib) or not IB_RANGE_UA[0] <= args.ib <= IB_RANGE_UA[1]:
        print(f"operating point: failed: --ib: {args.ib:g} uA is outside the IB range of {IB_RANGE_UA[0]:g} to"
              f" {IB_RANGE_UA[1]:g} uA", file=sys.stderr)
        return 2
    ib = args.ib * 1e-6
    setting = Setting(corner=args.corner, iba=ib, ibb=ib, ibc=ib, ibd=ib, resistor=loop_resistor(ib))
    print(f"operating point: running ngspice on {CELLS / 'ddga.spice'}")
    try:
        point = run(setting)
    except OperatingError as error:
        print(f"operating point: failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(point)))
    worst, margin = point.least_margin()
    print(f"operating point: least saturation margin {margin * 1e3:.1f} mV in cell {worst[0]}, {worst[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

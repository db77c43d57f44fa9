"""CMFB loop by Tian probe"""

import cmath
import contextlib
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "ddga.spice"
LIMITS = ROOT / "signoff" / "ddga.limits.toml"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CELL = "ddga"
PROBED = "ddga_probed"
LINE = "cmfb"
REFERENCE = "cmref"
DRIVE = "cmfb_drive"
PORTS = ("vdd", "vss", "vcm", "vret", "p1", "n1", "p2", "n2", "zp", "zn", "o", "w",
         "iba", "ibb", "ibc", "ibd", "ibcm")

# Limits: cmref's share of the line voltage at the crossover, the span of its peak, the z pins' split
COUPLING_LIMIT = 0.05
COUPLING_SPAN = 1e9
DIFFERENTIAL_LIMIT = 0.3

# Bench: the CMFB amplifier's bias, and the sweep of both AC runs
IBCM = "40u"
SWEEP = ("dec", 40, 10.0, 10e9)
TIMEOUT_S = 300

# Floating resistor between zp and zn for gm R of about 1: grismo.ddga.operating.loop_resistor at tt.
# The common mode carries no current in it, so only the differential mode depends on its value.
LOOP_RESISTORS = {5e-6: 10.57e3, 20e-6: 4.0e3, 80e-6: 1.74e3}

# Kit devices: the MOS models, whose channel terminals can drive the line, and the other subcircuits
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = MOS_MODELS + ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "ntap1", "ptap1", "dantenna",
                            "dpantenna", "sg13_hv_svaricap")
TERMINALS = "dgsb"

# The drivers' summed width of each model is held within this share of the schematic's
WIDTH_TOLERANCE = 0.01

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")
NODE = re.compile(r"^[^=(){},'\"]+$")


class BenchError(RuntimeError):
    """A netlist that can't be probed, or a run that gave no loop."""


def progress(text):
    print(f"cmloop: {text}", flush=True)


def spice_number(text):
    """Return the value of a SPICE number such as 80u, 1.74k or 2e-13."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# Netlist reading

@dataclass
class Element:
    """One element line: name, nodes, the model or value, and the parameters as written."""

    name: str
    nodes: list
    model: str
    params: list
    number: int

    @property
    def kind(self):
        return self.name[0]

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])

    def parameter(self, key, default=1.0):
        for token in self.params:
            name, _, value = token.partition("=")
            if name == key:
                return spice_number(value)
        return default


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def strip_comment(line):
    """Remove an inline comment (; or a $ after a space)."""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def logical_lines(text):
    """Return [(line number, text)] with comments removed and continuation lines joined, in lower case."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("*"):
            continue
        line = strip_comment(raw).strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def check_nodes(number, nodes):
    for node in nodes:
        if "=" in node or not NODE.match(node):
            raise BenchError(f"line {number}: {node!r} is not a node name")


def element(number, line):
    """Return the Element of one line, or raise BenchError when it can't be read."""
    tokens = line.split()
    name, kind = tokens[0], tokens[0][0]
    if kind == "x":
        # Nodes run up to the subcircuit name, the last token before the first parameter
        named = [index for index, token in enumerate(tokens) if "=" in token]
        end = named[0] if named else len(tokens)
        if end < 3:
            raise BenchError(f"line {number}: {name} has no nodes or no subcircuit")
        nodes, model, params = tokens[1:end - 1], tokens[end - 1], tokens[end:]
    elif kind == "m":
        if len(tokens) < 6:
            raise BenchError(f"line {number}: {name} needs four nodes and a model")
        nodes, model, params = tokens[1:5], tokens[5], tokens[6:]
    elif kind in "rcl":
        if len(tokens) < 4:
            raise BenchError(f"line {number}: {name} needs two nodes and a value")
        nodes, model, params = tokens[1:3], tokens[3], tokens[4:]
        if not model.startswith("{"):
            spice_number(model)
    elif kind == "d":
        if len(tokens) < 4:
            raise BenchError(f"line {number}: {name} needs two nodes and a model")
        nodes, model, params = tokens[1:3], tokens[3], tokens[4:]
    else:
        raise BenchError(f"line {number}: {line[:60]!r} is not a device this bench reads")
    check_nodes(number, nodes)
    for token in params:
        if "=" not in token:
            raise BenchError(f"line {number}: {token!r} after the parameters of {name}")
    return Element(name=name, nodes=list(nodes), model=model, params=list(params), number=number)


def parse(text):
    """Return ({name: Subcircuit}, [.model and .param lines]) of a netlist of subcircuits."""
    subcircuits, passed = {}, []
    current = None
    for number, line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            tokens = line.split()
            if current is not None:
                raise BenchError(f"line {number}: .subckt inside {current.name}")
            if len(tokens) < 3:
                raise BenchError(f"line {number}: .subckt with no name or ports")
            if any("=" in token or token == "params:" for token in tokens[2:]):
                raise BenchError(f"line {number}: subcircuit parameters are not read by this bench")
            name, ports = tokens[1], tokens[2:]
            if name in subcircuits:
                raise BenchError(f"line {number}: subcircuit {name} is defined twice")
            if len(set(ports)) != len(ports):
                raise BenchError(f"line {number}: subcircuit {name} names a port twice")
            check_nodes(number, ports)
            current = Subcircuit(name=name, ports=ports, elements=[])
        elif word == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif word in (".model", ".param") and current is None:
            passed.append(line)
        elif word == ".end":
            break
        elif word.startswith("."):
            raise BenchError(f"line {number}: {word} is not read by this bench")
        elif current is None:
            raise BenchError(f"line {number}: {line.split()[0]} stands outside a subcircuit")
        else:
            current.elements.append(element(number, line))
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    for subcircuit in subcircuits.values():
        names = [item.name for item in subcircuit.elements]
        if len(set(names)) != len(names):
            raise BenchError(f"subcircuit {subcircuit.name} names an element twice")
    return subcircuits, passed


def flatten(subcircuits, cell=CELL):
    """Return the ports of cell and its elements with every instance of the netlist expanded.

    Nets and elements inside instances take the instance path, joined by dots (xcm.tailp, xcm.xsensevcmp),
    and an element other than a subcircuit keeps its letter in front (r.xcm.r1), as ngspice names them.
    """
    if cell not in subcircuits:
        raise BenchError(f"the netlist holds no subcircuit {cell} (it holds {', '.join(sorted(subcircuits))})")
    flat = []

    def expand(subcircuit, path, nets, stack):
        def net(name):
            if name in nets:
                return nets[name]
            return name if name == "0" or not path else f"{path}.{name}"

        for item in subcircuit.elements:
            nodes = [net(node) for node in item.nodes]
            if item.kind == "x" and item.model in subcircuits:
                child = subcircuits[item.model]
                if child.name in stack:
                    raise BenchError(f"subcircuit {child.name} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise BenchError(f"line {item.number}: {item.name} gives {len(nodes)} nodes to {child.name},"
                                     f" which has {len(child.ports)} ports")
                if item.params:
                    raise BenchError(f"line {item.number}: {item.name} passes parameters to {child.name}")
                inner = f"{path}.{item.name}" if path else item.name
                expand(child, inner, dict(zip(child.ports, nodes)), stack + (child.name,))
                continue
            if item.kind == "x":
                if item.model not in KIT_DEVICES:
                    raise BenchError(f"line {item.number}: {item.name} calls {item.model}, which is neither in"
                                     " the netlist nor a kit device")
                if item.model in MOS_MODELS and len(nodes) != 4:
                    raise BenchError(f"line {item.number}: {item.name} gives {len(nodes)} nodes to {item.model}")
                name = f"{path}.{item.name}" if path else item.name
            else:
                name = f"{item.kind}.{path}.{item.name}" if path else item.name
            flat.append(Element(name=name, nodes=nodes, model=item.model, params=item.params,
                                number=item.number))

    top = subcircuits[cell]
    expand(top, "", {port: port for port in top.ports}, (cell,))
    return top.ports, flat


def is_mos(item):
    return (item.kind == "x" and item.model in MOS_MODELS) or item.kind == "m"


# The line and its drivers

@dataclass
class Cut:
    """The line broken at its drivers: pieces, moved terminals, the drivers' widths and the probed subcircuit.

    widths gives the drivers' summed width in um by model. dummies and bridges describe the MOS devices on
    the line that were not taken as drivers, and strays gives {net: {model: width}} of the nets off the
    line that may hold driver fingers.
    """

    pieces: list
    probe_piece: str
    moved: list
    widths: dict
    drivers: list
    dummies: list
    bridges: list
    loads: list
    others: int
    elements: list
    ports: list
    passed: list
    strays: dict

    def text(self):
        """Return the probed subcircuit: the cell's ports, then the driver side and the load side."""
        lines = ["* ddga with cmfb broken at the sense amplifier's output terminals", *self.passed,
                 f".subckt {PROBED} {' '.join(PORTS)} {DRIVE} {self.probe_piece}"]
        lines += [item.text() for item in self.elements]
        lines.append(f".ends {PROBED}")
        return "\n".join(lines) + "\n"


def line_pieces(elements, ports=()):
    """Return the pieces of the line: cmfb and every net joined to it by resistors.

    A resistor from a piece to a port of the cell or to ground 0 is not followed, and fails: the port
    would become a piece, and a bleed resistor to a supply or a short in the extraction would then read
    as a line that is itself a port. A net named cmfb__N that no resistor joins to cmfb fails, since it
    would stay outside the probe.
    """
    nets = {node for item in elements for node in item.nodes}
    if LINE not in nets:
        raise BenchError(f"the netlist has no net {LINE}")
    ends = set(ports) | {"0"}
    if LINE in ends:
        raise BenchError(f"{LINE} is a port of the cell; the bench probes an inner line")

    # Follow the resistors, stopping at the ports
    pieces, frontier, joins = {LINE}, [LINE], []
    resistors = [item for item in elements if item.kind == "r"]
    while frontier:
        piece = frontier.pop()
        for item in resistors:
            if piece not in item.nodes:
                continue
            for node in item.nodes:
                if node in ends:
                    joins.append(f"{item.name} joins {LINE}" + (f" at {piece}" if piece != LINE else "")
                                 + (" to ground 0" if node == "0" else f" to the port {node}"))
                elif node not in pieces:
                    pieces.add(node)
                    frontier.append(node)
    if joins:
        raise BenchError(f"{'; '.join(sorted(set(joins)))}: a resistor from the line to a port or to ground is"
                         " not a piece of the line, and the bench can't probe it")

    # Check the pieces named as such
    named = {net for net in nets if re.fullmatch(rf"{LINE}__\d+", net)}
    loose = sorted(named - pieces)
    if loose:
        raise BenchError(f"{', '.join(loose)} named as pieces of {LINE} but not joined to it by resistors")
    return sorted(pieces, key=lambda net: (net != LINE, len(net), net))


def width(item):
    """Return the channel width of a MOS device in um: w times m.

    The kit reads w as the width of all ng fingers together, so w / ng a finger times ng fingers is w,
    and a device of four fingers counts as much as four devices of one finger at a quarter of its w.
    """
    if not any(token.partition("=")[0] == "w" for token in item.params):
        raise BenchError(f"line {item.number}: {item.name} gives no w")
    value = item.parameter("w") * item.parameter("m") * 1e6
    if value <= 0:
        raise BenchError(f"line {item.number}: {item.name} has a width of {value:g} um")
    return value


def is_dummy(item, pieces):
    """Return whether a MOS device is held off by its own wiring, as the row-end dummies are drawn.

    Its gate is off the line and on its own drain, source or bulk. A diode load has its gate on the
    line, so it is never a dummy.
    """
    drain, gate, source, bulk = item.nodes
    return gate not in pieces and gate in (drain, source, bulk)


def describe_dummy(item):
    drain, gate, source, bulk = item.nodes
    ties = [name for name, node in (("drain", drain), ("source", source), ("bulk", bulk)) if node == gate]
    return f"{item.name} ({item.model}, gate on its {' and '.join(ties)})"


def describe_bridge(item):
    return f"{item.name} ({item.model}, between {item.nodes[0]} and {item.nodes[2]})"


def strays(elements, pieces, drivers):
    """Return {net: {model: width}} of the nets off the line that may hold driver fingers.

    A net off the line is taken when a MOS device that would not be a dummy with that net on the line
    has its drain or source on it, and either the net's name past any instance path begins with the
    line's (cmfb_6, xcm/cmfb_open), or the device would match a driver if that drain or source were on
    the line: the same model, gate, other channel terminal and bulk, drain and source in either order.
    The second rule finds a finger of a split driver behind an open via under any net name, but not a
    diode finger whose gate left the line with its drain, which only the name rule finds. The widths
    are summed once a device and net. They name nets for a failed count and decide nothing.
    """
    def signature(item, channel=None):
        def side(node):
            return "line" if node in pieces or node == channel else node

        gate = "line" if item.nodes[1] in pieces else item.nodes[1]
        return item.model, gate, tuple(sorted((side(item.nodes[0]), side(item.nodes[2])))), item.nodes[3]

    known = {signature(item) for item in drivers}
    driver_ids = {id(item) for item in drivers}
    found = {}
    for item in elements:
        if not is_mos(item) or id(item) in driver_ids:
            continue
        for net in sorted({item.nodes[0], item.nodes[2]} - set(pieces)):
            # Judge a dummy with the net on the line, so that a diode finger that left with its gate counts
            if is_dummy(item, {*pieces, net}):
                continue
            if not re.split(r"[./]", net)[-1].startswith(LINE) and signature(item, net) not in known:
                continue
            widths = found.setdefault(net, {})
            widths[item.model] = widths.get(item.model, 0) + width(item)
    return found


def cut(text, cell=CELL):
    """Return the Cut of a netlist: every terminal of each device that drives the line moved to cmfb_drive.

    A driver is a MOS device with its drain or source on a piece of the line, whichever of the two an
    extraction names the drain. Every terminal of a driver that is on the line moves, the diode load's
    gate with its drain: the diode is the driver's own local loop, and with its gate left on the load
    side that loop (gain gm / gds, tens) would pass through the probe beside the common-mode loop. The
    gates of the steering pairs, the line's resistors and its capacitors stay on the load side. All
    drivers join at one node, so the line resistance between them, inside the amplifier, is left out.

    Two kinds of MOS device on the line are not drivers and stay whole on the load side. A dummy (see
    is_dummy) is off and only loads the line with its junction. A device with both its drain and its
    source on the line carries no current from outside the line into it: it is a resistor or a
    capacitor between pieces, and moving both ends to the probe would short it out. Neither counts in
    the width, so a real driver that lands in either kind leaves the count short.
    """
    subcircuits, passed = parse(text)
    ports, elements = flatten(subcircuits, cell)
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if LINE in ports:
        raise BenchError(f"{LINE} is a port of {cell}; the bench probes an inner line")
    pieces = line_pieces(elements, ports)
    nets = {node for item in elements for node in item.nodes}
    if DRIVE in nets:
        raise BenchError(f"the netlist already has a net {DRIVE}")
    if REFERENCE not in nets:
        raise BenchError(f"the netlist has no net {REFERENCE}")

    # Sort the MOS devices on the line into dummies, bridges and drivers
    drivers, dummies, bridges = [], [], []
    for item in elements:
        if not is_mos(item) or not (item.nodes[0] in pieces or item.nodes[2] in pieces):
            continue
        if is_dummy(item, pieces):
            dummies.append(describe_dummy(item))
        elif item.nodes[0] in pieces and item.nodes[2] in pieces:
            bridges.append(describe_bridge(item))
        else:
            drivers.append(item)

    # Find the nets off the line that may hold driver fingers, before the move
    off_line = strays(elements, pieces, drivers)

    # Move the drivers' terminals and sum their widths
    driver_ids = {id(item) for item in drivers}
    moved, widths, loads, others, held = [], {}, [], 0, {}
    for item in elements:
        on_line = [index for index, node in enumerate(item.nodes) if node in pieces]
        if not on_line:
            continue
        if id(item) in driver_ids:
            size = width(item)
            widths[item.model] = widths.get(item.model, 0) + size
            for index in on_line:
                held[item.nodes[index]] = held.get(item.nodes[index], 0) + size
                item.nodes[index] = DRIVE
                moved.append(f"{item.name} {TERMINALS[index]}")
        elif is_mos(item):
            loads += [f"{item.name} {TERMINALS[index]}" for index in on_line]
        else:
            others += len(on_line)

    # Join the probe to the piece that held most of the drivers' width
    probe_piece = max(held, key=lambda piece: (held[piece], piece == LINE)) if held else LINE
    return Cut(pieces=pieces, probe_piece=probe_piece, moved=moved, widths=widths,
               drivers=[item.name for item in drivers], dummies=dummies, bridges=bridges, loads=loads,
               others=others, elements=elements, ports=ports, passed=passed, strays=off_line)


def schematic_widths(path=SCHEMATIC):
    """Return the drivers' widths by model that the committed schematic gives."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no schematic at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise BenchError(f"the schematic {path} is not UTF-8 text") from None
    return cut(text).widths


def describe_widths(widths):
    return ", ".join(f"{model} {size:.4g} um" for model, size in sorted(widths.items())) or "none"


def check_count(found, schematic, off_line=None, bridges=()):
    """Raise BenchError unless the drivers' width of each model is within 1 % of the schematic's.

    Width rather than devices or terminals is counted, so that an extraction that writes a device of
    four fingers as four devices, and names either diffusion the drain, counts the same, while a driver
    finger left on the line does not. A model on one side only fails. When width is missing, the
    message names the nets of off_line ({net: {model: width}}, from strays()) that hold width of the
    short models, and the devices of bridges that sit with both channel terminals on the line.
    """
    where = holders(found, schematic, off_line, bridges)
    if not found:
        raise BenchError("no terminal was moved: nothing drives the line" + where)
    faults = []
    for model in sorted(set(found) | set(schematic)):
        if model not in schematic:
            faults.append(f"{model} drives the line, but not in the schematic")
        elif model not in found:
            faults.append(f"no {model} drives the line")
        elif abs(found[model] - schematic[model]) > WIDTH_TOLERANCE * schematic[model]:
            faults.append(f"{model} is {(found[model] / schematic[model] - 1) * 100:+.2f} % off,"
                          f" past {WIDTH_TOLERANCE * 100:g} %")
    if faults:
        raise BenchError(f"the drivers' width is {describe_widths(found)}, but the schematic gives"
                         f" {describe_widths(schematic)}: {'; '.join(faults)}" + where)


def holders(found, schematic, off_line, bridges=()):
    """Return the part of a count message that names where the missing width sits, or nothing."""
    short = {model for model, size in schematic.items()
             if found.get(model, 0) < (1 - WIDTH_TOLERANCE) * size}
    if not short or off_line is None:
        return ""

    # Name the nets off the line
    named = {net: {model: size for model, size in widths.items() if model in short}
             for net, widths in off_line.items()}
    named = {net: widths for net, widths in named.items() if widths}
    if named:
        listed = ", ".join(f"{net} ({describe_widths(widths)})" for net, widths in sorted(named.items()))
        text = f"; width of the short models sits off the line on {listed}, which no resistor joins to {LINE}"
    else:
        text = "; no net off the line holds width of the short models"

    # Name the devices between pieces of the line
    if bridges:
        text += f"; not counted, with both channel terminals on the line: {', '.join(bridges)}"
    return text


# The bench around the probed cell

def loop_resistor(ib):
    """Return the floating resistor for one IB, interpolated in log-log between the table's points."""
    points = sorted(LOOP_RESISTORS.items())
    if not points[0][0] * 0.999 <= ib <= points[-1][0] * 1.001:
        raise BenchError(f"IB {ib:g} A is outside the resistor table, {points[0][0]:g} to {points[-1][0]:g} A")
    (low, r_low), (high, r_high) = next(pair for pair in zip(points, points[1:]) if ib <= pair[1][0] * 1.001)
    share = math.log(ib / low) / math.log(high / low)
    return math.exp(math.log(r_low) + share * math.log(r_high / r_low))


def header_ib(header):
    """Return IB from the header's .param line."""
    match = re.search(r"^\s*\.param\s+ib\s*=\s*(\S+)", header, re.M | re.I)
    if not match:
        raise BenchError("the header sets no .param ib")
    return spice_number(match.group(1))


def deck(header_path, probed_path, resistor):
    """Return the bench deck: the DDGA as in the other benches, with the probe at the cmfb driver."""
    kind, points, start, stop = SWEEP
    sweep = f"ac {kind} {points} {start:g} {stop:g}"
    return f"""* DDGA common-mode loop by Tian probe at the cmfb driver
.include {header_path}
.include {probed_path}

* Supply, signal reference and the return of vret
Vdd vdd 0 {{vdd}}
Vcm cm 0 {{vdd/2}}
Vmvcm cm vcm_pin 0
Vret2 vret_mid 0 {{vdd/2}}
Rret vret vret_mid 1k

* Bias currents from vdd, every IB from the row
Iiba vdd iba {{ib}}
Iibb vdd ibb {{ib}}
Iibc vdd ibc {{ib}}
Iibd vdd ibd {{ib}}
Iibcm vdd ibcm {IBCM}

* Inputs on vcm, a floating resistor between zp and zn for gm R of about 1, o returned to vcm
Rz zp zn {resistor:.4g}
Vmo o cm 0

* Loads
Czp zp 0 0.2p
Czn zn 0 0.2p
Cw w 0 1p
Co o cm 1p

* Tian probe: v(cmfb_line) - v(cmfb_drive) from vprobe, iprobe into the driver side
Vprobe cmfb_line {DRIVE} dc 0 ac 1
Iprobe 0 {DRIVE} dc 0 ac 0

Xdut vdd 0 vcm_pin vret cm cm cm cm zp zn o w iba ibb ibc ibd ibcm {DRIVE} cmfb_line {PROBED}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point
op
print v(cmfb_line) v({DRIVE}) v(xdut.{REFERENCE}) v(zp) v(zn) v(vcm_pin)

* Voltage injection, then current injection
{sweep}
wrdata voltage.txt v({DRIVE}) v(cmfb_line) v(xdut.{REFERENCE})
alter vprobe acmag=0
alter iprobe acmag=1
{sweep}
wrdata current.txt i(vprobe)
.endc
.end
"""


def spiceinit_lines():
    """Return .spiceinit lines for a run outside signoff, which gives its own through SPICE_USERINIT_DIR."""
    return ["set num_threads=1", "set ng_nomodcheck", f"osdi {KIT_MODELS / 'osdi' / 'psp103.osdi'}"]


def signoff_spiceinit():
    folder = os.environ.get("SPICE_USERINIT_DIR")
    return bool(folder) and (Path(folder) / ".spiceinit").is_file()


def read_columns(path, vectors):
    """Return [(frequency, [complex value of each vector])] from a wrdata file."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines()):
        fields = line.split()
        if number == 0:
            if not fields or fields[0] != "frequency":
                raise BenchError(f"{path.name} begins with {line[:60]!r}, not its column names")
            continue
        if len(fields) != 1 + 2 * vectors:
            raise BenchError(f"{path.name} line {number + 1} has {len(fields)} columns, not {1 + 2 * vectors}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number + 1}: {line[:60]!r}") from None
        rows.append((values[0], [complex(values[1 + 2 * k], values[2 + 2 * k]) for k in range(vectors)]))
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds {len(rows)} frequencies")
    return rows


OPERATING = re.compile(r"^(v\([^)]+\)) = (\S+)$")


def run_ngspice(folder, text):
    """Run the deck in folder; return its operating point and both AC runs."""
    folder = Path(folder)
    (folder / "cmloop.sp").write_text(text)
    if not signoff_spiceinit():
        (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "cmloop.sp"], cwd=folder, capture_output=True, text=True,
                                encoding="utf-8", errors="replace", timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took over {TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "cmloop.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {result.returncode}, {len(errors)} errors, in {folder / 'cmloop.log'}:\n"
                         + output[-1500:])
    levels = {}
    for line in result.stdout.splitlines():
        match = OPERATING.match(line.strip())
        if match:
            levels[match.group(1)] = spice_number(match.group(2))
    expected = ["v(cmfb_line)", f"v({DRIVE})", f"v(xdut.{REFERENCE})", "v(zp)", "v(zn)", "v(vcm_pin)"]
    missing = [name for name in expected if name not in levels]
    if missing:
        raise BenchError(f"ngspice printed no operating point for {', '.join(missing)}")
    voltage = read_columns(folder / "voltage.txt", 3)
    current = read_columns(folder / "current.txt", 1)
    if [row[0] for row in voltage] != [row[0] for row in current]:
        raise BenchError("the two AC runs have different frequencies")
    return levels, voltage, current


# Loop gain and margins

def tian(drive, line, current):
    """Return the loop gain from the probe's quantities, by Middlebrook's and Tian's two injections.

    With the voltage injected (v(line) - v(drive) from the source), Tv = -v(drive) / v(line). With the
    current injected into the driver side, Ti = i(driver side) / i(load side) = -(1 + i) / i, where i is
    the source's current from the line into the driver side. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    if line == 0 or current == 0:
        raise BenchError("the probe read zero on the line or through its source")
    voltage_gain = -drive / line
    current_gain = -(1 + current) / current
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise BenchError("the probe's two runs give no loop gain")
    return (voltage_gain * current_gain - 1) / denominator


def unwrap(phases):
    """Return the phases in degrees made continuous from the first."""
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        result.append(phase - 360 * round(step / 360))
    return result


def interpolate(frequencies, values, frequency):
    """Return values at frequency, linear in log frequency."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            return values[index] + share * (values[index + 1] - values[index])
    raise BenchError(f"{frequency:g} Hz is outside the sweep")


@dataclass
class Loop:
    """The probed loop: loop gain against frequency, its margin, and cmref's share of the line."""

    frequencies: list
    gain: list
    coupling: list
    phase_margin: float
    crossover: float
    crossings: int
    coupling_at_crossover: float
    coupling_peak: float
    coupling_peak_frequency: float
    levels: dict
    cut: Cut


def margins(frequencies, gain):
    """Return (phase margin in degrees, crossover in Hz, number of crossings) of a loop gain.

    The loop gain must start above 1 within 45 degrees of 0, as a negative feedback loop does. Where it
    crosses 1 more than once, the crossing with the least margin is taken.
    """
    magnitudes = [abs(value) for value in gain]
    phases = unwrap([math.degrees(cmath.phase(value)) for value in gain])
    if magnitudes[0] <= 1:
        raise BenchError(f"the loop gain is {magnitudes[0]:.3g} at {frequencies[0]:g} Hz, not above 1")
    if abs(phases[0]) > 45:
        raise BenchError(f"the loop gain's phase is {phases[0]:.1f} degrees at {frequencies[0]:g} Hz: not a"
                         " negative feedback loop")
    levels = [math.log(value) for value in magnitudes]
    crossings = []
    for index in range(len(levels) - 1):
        if (levels[index] > 0) != (levels[index + 1] > 0):
            share = levels[index] / (levels[index] - levels[index + 1])
            frequency = math.exp(math.log(frequencies[index])
                                 + share * math.log(frequencies[index + 1] / frequencies[index]))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise BenchError(f"the loop gain does not cross 1 below {frequencies[-1]:g} Hz")
    margin, frequency = min(crossings)
    return margin, frequency, len(crossings)


def check_differential(differential):
    """Raise BenchError when the z pins split past the limit, where the differential mode is not held."""
    if abs(differential) > DIFFERENTIAL_LIMIT:
        raise BenchError(f"v(zp) - v(zn) is {differential:.3f} V, past {DIFFERENTIAL_LIMIT:g} V")


def check_coupling(coupling):
    """Raise BenchError when cmref carries more than the limit of the line's voltage at the crossover."""
    if coupling > COUPLING_LIMIT:
        raise BenchError(f"cmref carries {coupling * 100:.2f} % of the line's voltage at the crossover, past"
                         f" {COUPLING_LIMIT * 100:g} %")


def measure(netlist, header, folder=None, schematic=SCHEMATIC):
    """Probe the loop of a netlist under a header (models, temperature, vdd and ib); return its Loop.

    The netlist is the text of the cells with the subcircuit ddga. The run's files stay in folder, or
    in a temporary folder when it is None.
    """
    reference = schematic_widths(schematic)
    found = cut(netlist)
    progress(f"line {LINE} in {len(found.pieces)} piece(s): {', '.join(found.pieces)}; probe on {found.probe_piece}")
    progress(f"{len(found.drivers)} drivers; moved {len(found.moved)} terminals to {DRIVE}: {', '.join(found.moved)}")
    if found.dummies:
        progress(f"took {len(found.dummies)} dummies apart, left on the line as loads: {', '.join(found.dummies)}")
    if found.bridges:
        progress(f"left {len(found.bridges)} devices with both channel terminals on the line as loads:"
                 f" {', '.join(found.bridges)}")
    progress(f"load side: {', '.join(found.loads) or 'no gate'}, and {found.others} terminals of other elements")
    progress(f"drivers' width {describe_widths(found.widths)}; the schematic gives {describe_widths(reference)}")
    check_count(found.widths, reference, found.strays, found.bridges)

    ib = header_ib(header)
    resistor = loop_resistor(ib)
    progress(f"IB {ib * 1e6:g} uA, {resistor / 1e3:.3g} kOhm between zp and zn")
    with contextlib.ExitStack() as stack:
        work = Path(folder) if folder is not None else Path(stack.enter_context(
            tempfile.TemporaryDirectory(prefix="cmloop_")))
        work.mkdir(parents=True, exist_ok=True)
        (work / "cmloop_header.spice").write_text(header)
        (work / "cmloop_probed.spice").write_text(found.text())
        text = deck("cmloop_header.spice", "cmloop_probed.spice", resistor)
        levels, voltage, current = run_ngspice(work, text)

    progress(f"operating point: cmfb {levels['v(cmfb_line)']:.4f} V, cmref {levels[f'v(xdut.{REFERENCE})']:.4f} V,"
             f" z common mode {((levels['v(zp)'] + levels['v(zn)']) / 2 - levels['v(vcm_pin)']) * 1e3:.2f} mV"
             f" from vcm, v(zp) - v(zn) {(levels['v(zp)'] - levels['v(zn)']) * 1e3:.2f} mV")
    check_differential(levels["v(zp)"] - levels["v(zn)"])

    frequencies = [row[0] for row in voltage]
    gain = [tian(drive, line, probe[0]) for (_, (drive, line, _)), (_, probe) in zip(voltage, current)]
    coupling = [abs(reference_value / line) for _, (_, line, reference_value) in voltage]
    margin, crossover, crossings = margins(frequencies, gain)
    span = [(value, frequency) for value, frequency in zip(coupling, frequencies) if frequency <= COUPLING_SPAN]
    peak, peak_frequency = max(span)
    progress(f"loop gain {abs(gain[0]):.4g} at {frequencies[0]:g} Hz, {crossings} crossing(s) of 1")
    return Loop(frequencies=frequencies, gain=gain, coupling=coupling, phase_margin=margin, crossover=crossover,
                crossings=crossings, coupling_at_crossover=interpolate(frequencies, coupling, crossover),
                coupling_peak=peak, coupling_peak_frequency=peak_frequency, levels=levels, cut=found)


def corner_header(corner, ib):
    """Return a header for one locked corner of signoff/ddga.limits.toml and one IB, as signoff writes it."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise BenchError(f"no corner {corner} in {LIMITS.name}")
    entry = corners[corner]
    models = KIT_MODELS / "models"
    return "\n".join([f"* {corner} ib={ib:g}",
                      f".lib {models / 'cornerMOShv.lib'} mos_{entry['process']}",
                      f".lib {models / 'cornerRES.lib'} res_{entry['res']}",
                      f".lib {models / 'cornerCAP.lib'} cap_{entry['cap']}",
                      f".temp {entry['temp']}",
                      f".param vdd={entry['vdd']}",
                      f".param ib={ib:g}"]) + "\n"


def loop_at_corner(netlist, corner, ib, folder=None):
    """Return the Loop of a netlist text at one locked corner and IB (in A)."""
    return measure(netlist, corner_header(corner, ib), folder)


def report(loop):
    """Print the figures of one probed loop."""
    print(f"phase_margin_deg = {loop.phase_margin:.3f}")
    print(f"crossover_mhz = {loop.crossover / 1e6:.3f}")
    print(f"cmref_coupling_pct = {loop.coupling_at_crossover * 100:.3f}")
    print(f"cmref_peak_pct = {loop.coupling_peak * 100:.3f}")
    print(f"cmref_peak_mhz = {loop.coupling_peak_frequency / 1e6:.3f}")


def read_named(name):
    """Return the text of the UTF-8 file that the environment variable name gives."""
    path = Path(os.environ[name])
    if path.is_dir():
        raise BenchError(f"{name} {path} is a folder, not a file")
    if not path.is_file():
        raise BenchError(f"{name}: no file {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BenchError(f"{name} {path} can't be read: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise BenchError(f"{name} {path} is not UTF-8 text: byte 0x{data[error.start]:02x} on line {line}") from None


def work_folder(name):
    """Return the folder that the environment variable name gives, made when it is missing."""
    path = Path(os.environ[name])
    if path.exists() and not path.is_dir():
        raise BenchError(f"{name} {path} is a file, not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BenchError(f"{name} {path} can't be made: {error.strerror}") from None
    return path


def main():
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")

        # Read the inputs and check IB against the header
        netlist, header = read_named("SIGNOFF_NETLIST"), read_named("SIGNOFF_HEADER")
        progress(f"netlist {os.environ['SIGNOFF_NETLIST']} ({len(netlist.splitlines())} lines),"
                 f" header {os.environ['SIGNOFF_HEADER']}")
        if "SIGNOFF_IB" in os.environ:
            value = os.environ["SIGNOFF_IB"]
            try:
                ib = spice_number(value)
            except BenchError:
                raise BenchError(f"SIGNOFF_IB {value!r} is not a SPICE number") from None
            if not math.isclose(ib, header_ib(header), rel_tol=1e-9):
                raise BenchError(f"SIGNOFF_IB {value} differs from the header's ib")
        folder = work_folder("SIGNOFF_DIR")

        # Probe the loop
        loop = measure(netlist, header, folder=folder)
        report(loop)
        check_coupling(loop.coupling_at_crossover)
    except (BenchError, OSError) as error:
        # Report a file that the run can't write, such as on a full disk, in one line as well
        print(f"cmloop: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

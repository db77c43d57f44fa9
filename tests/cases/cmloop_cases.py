"""cmloop test netlists"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "ddga.spice"

# Capacitors between cmfb and cmref that put 4 and 6 % of the line's voltage on cmref at the crossover,
# at tt and IB = 80 uA. With the 14/0.5 um steering pair of the margin study, benches/cmloop.py on the
# schematic gave 5.21 % at 24 fF and 7.32 % at 39 fF, then 4.35 % at 18 fF, 6.20 % at 31 fF, 4.06 % at
# 16 fF and 6.06 % at 30 fF. With the 11/0.5 um pair it had given 4.03 % at 24 fF and 6.00 % at 39 fF.
COUPLING_CASES = {"4 %": "16f", "6 %": "30f"}

# The RC line's capacitors, which add to the budget of the cmfb wiring
PIECE_CAPACITORS = {"cmfb": "6f", "cmfb__1": "4f", "cmfb__2": "4f", "cmfb__3": "12f", "cmfb__4": "12f",
                    "cmfb__5": "12f"}
WIRING = 50e-15


def schematic():
    return SCHEMATIC.read_text()


def block(text, name):
    """Return the lines of one subcircuit of a netlist text, .subckt and .ends lines included."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index, line in enumerate(lines) if line == f".ends {name}")
    return lines[start:end + 1]


def pieces(variant="joined"):
    """Return a netlist of the DDGA with cmfb in six pieces, as an RC extraction writes it.

    The CMFB amplifier is flat in the ddga cell under new device names, with XSENSEVCMN written as two
    devices of two fingers each on two pieces. Resistors join the pieces and capacitors load them.
    Variants: "joined" as described, "open" with the second half of XSENSEVCMN on a net that no
    resistor joins to the line, as an open via leaves it, "loose" with it on a piece cmfb__6 that no
    resistor joins, "one underscore" with it on cmfb_6, which is not named as a piece, and "renamed"
    with it on net6, whose name says nothing of the line.
    """
    text = schematic()
    second_drain = {"joined": "cmfb__1", "open": "cmfb_open", "loose": "cmfb__6", "one underscore": "cmfb_6",
                    "renamed": "net6"}[variant]
    tails = [line for line in block(text, "cmfb_amplifier") if line.startswith(("XTBIAS", "XTAIL"))]
    lines = ["* ddga: hand-made RC netlist for the cmloop tests, cmfb in six pieces"]
    lines += block(text, "fcs")
    lines += [".subckt ddga vdd vss vcm vret p1 n1 p2 n2 zp zn o w iba ibb ibc ibd ibcm",
              "XA p1 n1 zp zn iba cmfb__4 cmref vcm vdd vss fcs",
              "XB p2 n2 zn zp ibb cmfb__5 cmref vcm vdd vss fcs",
              "XC zp vcm w o ibc cmref cmref vcm vdd vss fcs",
              "XD w vcm vret w ibd cmref cmref vcm vdd vss fcs",
              "X1 sum zp tailp vss sg13_hv_nmos w=14u l=1u ng=4",
              "X2 cmfb__1 vcm tailp vss sg13_hv_nmos w=14u l=1u ng=4",
              "X3 sum zn tailn vss sg13_hv_nmos w=14u l=1u ng=4",
              "X4 cmfb__2 vcm tailn vss sg13_hv_nmos w=7u l=1u ng=2",
              f"X5 {second_drain} vcm tailn vss sg13_hv_nmos w=7u l=1u ng=2",
              "X6 cmref vcm tailc vss sg13_hv_nmos w=14u l=1u ng=4",
              "X7 cmref vcm tailc vss sg13_hv_nmos w=14u l=1u ng=4",
              "X8 sum sum vdd vdd sg13_hv_pmos w=12u l=0.8u ng=3",
              "X9 cmfb cmfb vdd vdd sg13_hv_pmos w=12u l=0.8u ng=3",
              "X10 cmref cmref vdd vdd sg13_hv_pmos w=12u l=0.8u ng=3"]
    lines += tails
    lines += ["R1 cmfb cmfb__1 8.5", "R2 cmfb cmfb__2 9.2", "R3 cmfb cmfb__3 31.0",
              "R4 cmfb__3 cmfb__4 42.0", "R5 cmfb cmfb__5 73.5"]
    lines += [f"C{index} {piece} vss {value}" for index, (piece, value) in enumerate(PIECE_CAPACITORS.items(), 1)]
    lines.append(".ends ddga")
    return "\n".join(lines) + "\n"


def coupled(capacitance):
    """Return the schematic with a capacitor between cmfb and cmref in the ddga cell."""
    return schematic().replace(".ends ddga", f"Ccouple cmfb cmref {capacitance}\n.ends ddga")


def bled(node, netlist="schematic"):
    """Return a netlist with a 10 Mohm resistor Rbleed from the line to node.

    On the schematic it starts at cmfb. On the line in pieces it starts at cmfb__3, two resistors away.
    """
    if netlist == "schematic":
        return schematic().replace(".ends ddga", f"Rbleed cmfb {node} 10meg\n.ends ddga")
    return pieces().replace(".ends ddga", f"Rbleed cmfb__3 {node} 10meg\n.ends ddga")


def latin1():
    """Return the schematic as bytes with a comment in Latin-1 on its second line, which is not UTF-8."""
    lines = schematic().encode("utf-8").split(b"\n")
    return b"\n".join([lines[0], "* CMFB bias of 40 \u00b5A".encode("latin-1"), *lines[1:]])


def no_line():
    """Return the schematic with the line renamed, so that no net cmfb is left."""
    return re.sub(r"\bcmfb\b", "cmline", schematic())


def no_driver():
    """Return the schematic with the CMFB amplifier's output on a net of its own, off the steering gates."""
    text = schematic()
    old = "XCM zp zn vcm cmfb cmref ibcm vdd vss cmfb_amplifier"
    if old not in text:
        raise ValueError("the schematic's XCM line has changed")
    return text.replace(old, "XCM zp zn vcm cmfb_amplifier_out cmref ibcm vdd vss cmfb_amplifier")


# Row-end dummies beside the drivers, each sharing its drain with the line
DUMMIES = {"nmos": "XDUMMYSENSE cmfb vss vss vss sg13_hv_nmos w=3.5u l=1u ng=1",
           "pmos": "XDUMMYLOAD cmfb vdd vdd vdd sg13_hv_pmos w=4u l=0.8u ng=1"}

# The drivers of the schematic's CMFB amplifier
DRIVERS = ("XSENSEVCMP", "XSENSEVCMN", "XLOADCMFB")


def in_amplifier(text, lines):
    """Return a netlist text with lines added at the end of the CMFB amplifier."""
    if ".ends cmfb_amplifier" not in text:
        raise ValueError("the schematic has no CMFB amplifier")
    return text.replace(".ends cmfb_amplifier", "\n".join([*lines, ".ends cmfb_amplifier"]))


def driver_line(text, name):
    """Return the line of one driver of the schematic's CMFB amplifier."""
    found = [line for line in block(text, "cmfb_amplifier") if line.startswith(f"{name} ")]
    if len(found) != 1:
        raise ValueError(f"the schematic's CMFB amplifier has {len(found)} lines of {name}")
    return found[0]


def dummies(kinds=("nmos", "pmos")):
    """Return the schematic with row-end dummies on cmfb in the CMFB amplifier: an NMOS with its gate and
    source on vss, a PMOS with its gate and source on vdd."""
    return in_amplifier(schematic(), [DUMMIES[kind] for kind in kinds])


def swapped():
    """Return the schematic with drain and source exchanged on XSENSEVCMP and on the diode load XLOADCMFB,
    whose gate then sits on its source."""
    text = schematic()
    for name in ("XSENSEVCMP", "XLOADCMFB"):
        tokens = driver_line(text, name).split()
        tokens[1], tokens[3] = tokens[3], tokens[1]
        text = text.replace(driver_line(text, name), " ".join(tokens))
    return text


def fingered(left=None, gate_too=False):
    """Return the schematic with the drivers written one finger a device, as an extraction writes them.

    Each driver becomes ng devices of w / ng, with drain and source exchanged on every other finger, and
    the dummies of DUMMIES sit beside them. With left set to (driver, finger, net), the on-line channel
    terminal of that finger sits on net instead of cmfb: the finger is left on the line, joined to
    nothing of the break. With gate_too set, a diode finger's gate goes with it.
    """
    text = schematic()
    lines = []
    for name in DRIVERS:
        line = driver_line(text, name)
        tokens = line.split()
        fingers = int(re.search(r"\bng=(\d+)", line).group(1))
        total = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        rest = [token for token in tokens[6:] if not token.startswith(("w=", "ng="))]
        text = text.replace(line + "\n", "")
        for finger in range(fingers):
            drain, gate, source, bulk = tokens[1:5]
            if finger % 2:
                drain, source = source, drain
            if left is not None and left[:2] == (name, finger):
                drain, source = [left[2] if node == "cmfb" else node for node in (drain, source)]
                if gate_too and gate == "cmfb":
                    gate = left[2]
            lines.append(f"{name}F{finger} {drain} {gate} {source} {bulk} {tokens[5]} w={total / fingers:g}u"
                         f" {' '.join(rest)} ng=1")
    return in_amplifier(text, [*lines, *DUMMIES.values()])


def resized(width):
    """Return the schematic with XSENSEVCMN at another w, such as 14.2772u."""
    text = schematic()
    line = driver_line(text, "XSENSEVCMN")
    return text.replace(line, re.sub(r"\bw=\S+", f"w={width}", line))


def bridged(variant):
    """Return a netlist with a MOS device whose drain and source are both on the line.

    Variants: "schematic" adds XBRIDGE between cmfb and cmfb with its gate on vcm, "pieces" adds X11
    between cmfb and cmfb__1 on the line in pieces, and "shorted driver" puts the source of XSENSEVCMP on
    cmfb, as a short in an extraction would.
    """
    if variant == "schematic":
        return in_amplifier(schematic(), ["XBRIDGE cmfb vcm cmfb vss sg13_hv_nmos w=3.5u l=1u ng=1"])
    if variant == "pieces":
        return pieces().replace(".ends ddga", "X11 cmfb vcm cmfb__1 vss sg13_hv_nmos w=3.5u l=1u ng=1\n.ends ddga")
    if variant == "shorted driver":
        text = schematic()
        line = driver_line(text, "XSENSEVCMP")
        return text.replace(line, line.replace(" tailp ", " cmfb "))
    raise ValueError(variant)


def other_model():
    """Return the schematic with the diode load XLOADCMFB of sg13_lv_pmos, a model the schematic's drivers
    don't use."""
    text = schematic()
    line = driver_line(text, "XLOADCMFB")
    return text.replace(line, line.replace("sg13_hv_pmos", "sg13_lv_pmos"))


def garbled():
    """Return {case: netlist text} of netlists that the bench must refuse."""
    text = schematic()
    lines = text.splitlines()
    cut_at = next(index for index, line in enumerate(lines) if line.startswith("XSENSEVCMN"))
    return {
        "cut inside a subcircuit": "\n".join(lines[:cut_at]) + "\n",
        "a line cut short": text.replace("XCM zp zn vcm cmfb cmref ibcm vdd vss cmfb_amplifier",
                                         "XCM zp zn vcm cmfb cmref ibcm vdd cmfb_amplifier"),
        "an unknown subcircuit": text.replace("XA p1 n1 zp zn iba cmfb cmref vcm vdd vss fcs",
                                              "XA p1 n1 zp zn iba cmfb cmref vcm vdd vss fsc"),
        "a line of words": text.replace("XLOADSUM sum sum", "the load of sum goes here XLOADSUM sum sum"),
        "a driver without w": text.replace(driver_line(text, "XSENSEVCMP"),
                                           re.sub(r" w=\S+", "", driver_line(text, "XSENSEVCMP"))),
        "a driver with w=abc": text.replace(driver_line(text, "XSENSEVCMP"),
                                            re.sub(r"\bw=\S+", "w=abc", driver_line(text, "XSENSEVCMP"))),
        "a driver with w=0": text.replace(driver_line(text, "XSENSEVCMP"),
                                          re.sub(r"\bw=\S+", "w=0", driver_line(text, "XSENSEVCMP"))),
        "empty": "",
        "bytes": "\x00\x13\x7f\x10 cmfb \x02\x03\n",
    }

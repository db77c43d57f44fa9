"""cmloop test netlists"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "ddga.spice"

# Capacitors between cmfb and cmref that put 4 and 6 % of the line's voltage on cmref at the crossover,
# at tt and IB = 80 uA. A sweep of this capacitor on the schematic with benches/cmloop.py gave 4.03 % at
# 24 fF and 6.00 % at 39 fF (1.06 % with none).
COUPLING_CASES = {"4 %": "24f", "6 %": "39f"}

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
        "empty": "",
        "bytes": "\x00\x13\x7f\x10 cmfb \x02\x03\n",
    }

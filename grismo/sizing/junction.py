"""Drain junction capacitance from the kit's formulas"""

import argparse
import re
import sys
from dataclasses import dataclass

from grismo.sizing.tables import DEVICES, KIT_MODELS

MODELS = KIT_MODELS / "models"
PARAMETERS = MODELS / "sg13g2_moshv_parm.lib"
SUBCIRCUITS = MODELS / "sg13g2_moshv_mod.lib"

# Devices on w: cell C's outp drains and cell D's outn drains, as (kind, total width um, length um, fingers)
W_NODE = (("pmos", 40.0, 0.5, 8), ("nmos", 8.0, 0.5, 2), ("pmos", 40.0, 0.5, 8), ("nmos", 8.0, 0.5, 2))


class KitError(ValueError):
    """A kit file that lacks what the hand sum reads."""


@dataclass(frozen=True)
class Junction:
    """Zero-bias junction constants of one model: F/m2 of area, F/m of STI and gate edge, and z1, z2 in m."""

    bottom: float
    sti: float
    gate: float
    z1: float
    z2: float


def read_kit(kind, parameters=PARAMETERS, subcircuits=SUBCIRCUITS):
    """Return the Junction of one device kind from the kit's model card and subcircuit defaults."""
    if kind not in DEVICES:
        raise KitError(f"kind: {kind!r} is not nmos or pmos")
    model = DEVICES[kind]
    try:
        card_text, subcircuit_text = parameters.read_text(), subcircuits.read_text()
    except OSError as error:
        raise KitError(f"{error.filename}: {error.strerror}") from None

    # Card of the DC model, up to the next .model line
    start = card_text.lower().find(f".model sg13g2_{model[5:]}_psp ")
    if start < 0:
        raise KitError(f"{parameters.name} holds no model card sg13g2_{model[5:]}_psp")
    end = card_text.lower().find(".model", start + 1)
    card = card_text[start:end if end > 0 else None]
    values = {}
    for name in ("cjorbot", "cjorsti", "cjorgat"):
        match = re.search(rf"\b{name}\s*=\s*'?([0-9.eE+-]+)", card)
        if not match:
            raise KitError(f"{parameters.name}: no {name} in the card of {model}")
        values[name] = float(match.group(1))

    # Diffusion lengths of the subcircuit's defaults
    match = re.search(rf"\.subckt {model} .*\n\+([^\n]*)", subcircuit_text)
    if not match:
        raise KitError(f"{subcircuits.name} holds no subcircuit {model}")
    for name in ("z1", "z2"):
        found = re.search(rf"\b{name}=([0-9.eE+-]+)", match.group(1))
        if not found:
            raise KitError(f"{subcircuits.name}: no default {name} on {model}")
        values[name] = float(found.group(1))
    return Junction(values["cjorbot"], values["cjorsti"], values["cjorgat"], values["z1"], values["z2"])


def drain_geometry(junction, width, fingers):
    """Return (area m2, perimeter m) of the drain as the kit's subcircuit computes them when ad is not given."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (junction.z1 + (fingers - 1) / 2 * junction.z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + junction.z1 + (fingers - 1) / 2 * junction.z2)
    else:
        area = finger * junction.z2 / 2 * fingers
        perimeter = (finger + junction.z2) * fingers
    return area, perimeter


def drain_capacitance(junction, width, fingers):
    """Return the zero-bias drain junction capacitance in F of one device.

    The kit sets swjuncap = 3, so the model takes the gate edge as one finger width a finger and the
    STI edge as the rest of the perimeter.
    """
    area, perimeter = drain_geometry(junction, width, fingers)
    gate_edge = width
    return junction.bottom * area + junction.sti * (perimeter - gate_edge) + junction.gate * gate_edge


def both_ways(junction, width, fingers):
    """Return (one device of ng fingers, ng devices of one finger each), both in F."""
    return drain_capacitance(junction, width, fingers), fingers * drain_capacitance(junction, width / fingers, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the drain junction capacitance of the DDGA's w node both ways")
    parser.parse_args(argv)
    try:
        junctions = {kind: read_kit(kind) for kind in DEVICES}
    except KitError as error:
        print(f"junction: failed: {error}", file=sys.stderr)
        return 1
    print(f"junction: zero-bias drain junctions at the kit's reference temperature, from {PARAMETERS.name}")
    print(f"  {'device':26} {'ng device (fF)':>15} {'single fingers (fF)':>20}")
    totals = [0.0, 0.0]
    for kind, width, length, fingers in W_NODE:
        drawn, split = both_ways(junctions[kind], width * 1e-6, fingers)
        totals = [totals[0] + drawn, totals[1] + split]
        print(f"  {DEVICES[kind] + f' {width:g}/{length:g} ng={fingers}':26} {drawn * 1e15:15.2f} {split * 1e15:20.2f}")
    print(f"  {'w node, four drains':26} {totals[0] * 1e15:15.2f} {totals[1] * 1e15:20.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

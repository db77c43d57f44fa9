"""Parameter objects"""

from dataclasses import dataclass, field

GRID_NM = 5

# Smallest drawn sizes of the kit's 3.3 V models, in nm
MODEL_LIMITS = {
    "sg13_hv_nmos": {"w": 300, "l": 450},
    "sg13_hv_pmos": {"w": 300, "l": 400},
}


def to_grid(value_um, name):
    """Return a length in um as an integer number of nm on the layout grid."""
    try:
        nm = round(float(value_um) * 1000)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {value_um!r} is not a length in um") from None
    if abs(float(value_um) * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{name}: {value_um} um is off the {GRID_NM} nm grid")
    return nm


@dataclass(frozen=True)
class Mos:
    """One finger of a kit MOS device: model, width and length in um."""

    model: str
    w: float
    l: float

    def __post_init__(self):
        if self.model not in MODEL_LIMITS:
            known = ", ".join(sorted(MODEL_LIMITS))
            raise ValueError(f"model: unknown device model {self.model!r} (known: {known})")
        limits = MODEL_LIMITS[self.model]
        w = to_grid(self.w, "w")
        l = to_grid(self.l, "l")
        if w < limits["w"]:
            raise ValueError(f"w: {self.w} um is under the {self.model} minimum of {limits['w'] / 1000} um")
        if l < limits["l"]:
            raise ValueError(f"l: {self.l} um is under the {self.model} minimum of {limits['l'] / 1000} um")

    @property
    def w_nm(self):
        return to_grid(self.w, "w")

    @property
    def l_nm(self):
        return to_grid(self.l, "l")


def centroid(rows, group):
    """Return the centroid (column, row) of one group's fingers in a pattern."""
    places = [(column, row) for row, text in enumerate(rows) for column, letter in enumerate(text) if letter == group]
    count = len(places)
    return (sum(p[0] for p in places) / count, sum(p[1] for p in places) / count)


@dataclass(frozen=True)
class DiffPair:
    """Common-centroid differential pair: one string of A and B fingers a row."""

    name: str
    device: Mos
    rows: tuple
    dummies: int = 1
    ring_space: float = 1.0

    def __post_init__(self):
        if not self.name or not self.name.replace("_", "").isalnum():
            raise ValueError(f"name: {self.name!r} is not a cell name")
        if not isinstance(self.rows, tuple) or not self.rows:
            raise ValueError("rows: give a tuple of one or more strings of A and B")
        if len({len(row) for row in self.rows}) != 1:
            raise ValueError(f"rows: {self.rows} are not all of one length")
        for row in self.rows:
            if not row or set(row) - {"A", "B"}:
                raise ValueError(f"rows: {row!r} holds a letter other than A and B")
            if row.count("A") != row.count("B"):
                raise ValueError(f"rows: {row!r} has unequal A and B fingers")
        if self.dummies < 1:
            raise ValueError(f"dummies: {self.dummies} leaves a row end without a dummy finger")
        if centroid(self.rows, "A") != centroid(self.rows, "B"):
            raise ValueError(f"rows: {self.rows} puts A and B on different centroids")
        to_grid(self.ring_space, "ring_space")

    @property
    def fingers(self):
        """Active fingers a group."""
        return sum(row.count("A") for row in self.rows)

"""Parameter objects"""

import math
from dataclasses import dataclass
from numbers import Integral, Real

from grismo.layout.rules import PSD_OVER_ACTIV

GRID_NM = 5

# Smallest drawn sizes of the kit's 3.3 V models, in nm
MODEL_LIMITS = {
    "sg13_hv_nmos": {"w": 300, "l": 450},
    "sg13_hv_pmos": {"w": 300, "l": 400},
}

# Largest drawn sizes in nm, from "Valid range for model" (W and L up to 10 um) in the kit's sg13g2_moshv_parm.lib
MODEL_MAXIMA = {
    "sg13_hv_nmos": {"w": 10000, "l": 10000},
    "sg13_hv_pmos": {"w": 10000, "l": 10000},
}

# Devices a row and rows a cell, dummies included; a cell of 10 um fingers then spans about 0.72 mm
ROW_DEVICES_MAX = 64
ROWS_MAX = 16

# Dummies at each row end, beyond which more only widen the row
DUMMIES_MAX = 4

# Least space from a cell's drawing to its guard ring, in nm. The ring's Metal1 is wider than 0.3 um,
# so rule M1.e asks 0.22 um beside it, and the ring's Activ needs the 0.21 um of Act.b.
RING_SPACE_MIN = 220


def is_real(value):
    """Return whether a value is a real number: an int, a float or a numpy number, not a bool."""
    return isinstance(value, Real) and not isinstance(value, bool)


def to_grid(value_um, name):
    """Return a length in um as an integer number of nm on the layout grid."""
    if not is_real(value_um):
        raise ValueError(f"{name}: {value_um!r} is not a length in um")
    try:
        exact = float(value_um) * 1000
    except OverflowError:
        raise ValueError(f"{name}: the value is too large for a length in um") from None
    if not math.isfinite(exact):
        raise ValueError(f"{name}: {value_um} um is not a finite length")
    nm = round(exact)
    if abs(exact - nm) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{name}: {value_um} um is off the {GRID_NM} nm grid")
    return nm


@dataclass(frozen=True)
class Mos:
    """One finger of a kit MOS device: model, width and length in um."""

    model: str
    w: float
    l: float

    def __post_init__(self):
        if not isinstance(self.model, str) or self.model not in MODEL_LIMITS:
            known = ", ".join(sorted(MODEL_LIMITS))
            raise ValueError(f"model: unknown device model {self.model!r} (known: {known})")

        # Sizes within the model's range
        limits = MODEL_LIMITS[self.model]
        maxima = MODEL_MAXIMA[self.model]
        for key in ("w", "l"):
            value = getattr(self, key)
            nm = to_grid(value, key)
            if nm < limits[key]:
                raise ValueError(f"{key}: {value} um is under the {self.model} minimum of {limits[key] / 1000} um")
            if nm > maxima[key]:
                raise ValueError(f"{key}: {value} um is over the {self.model} maximum of {maxima[key] / 1000} um")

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


def check_whole(params, key):
    """Reject a count that is not an integer, and return it as int."""
    value = getattr(params, key)
    if not isinstance(value, Integral) or isinstance(value, bool):
        raise ValueError(f"{key}: {value!r} is not an integer")

    # Store a numpy integer as int. Its sums wrap round at its width and would pass a bound.
    object.__setattr__(params, key, int(value))
    return int(value)


def check_counts(params, keys):
    """Reject a count that is not a positive whole number."""
    for key in keys:
        if check_whole(params, key) < 1:
            raise ValueError(f"{key}: {getattr(params, key)} is not a positive whole number")


def check_dummies(params, device_word):
    """Reject a number of dummies at each row end outside 1 to DUMMIES_MAX."""
    dummies = check_whole(params, "dummies")
    if dummies < 1:
        raise ValueError(f"dummies: {dummies} leaves a row end without a dummy {device_word}")
    if dummies > DUMMIES_MAX:
        raise ValueError(f"dummies: {dummies} is over the {DUMMIES_MAX} dummies a row end may hold")
    return dummies


def check_name(name):
    """Reject a cell name that GDS, SPICE and LEF can't all carry."""
    if not isinstance(name, str):
        raise ValueError(f"name: {name!r} is not a string")
    if not name.isascii() or not name.replace("_", "").isalnum():
        raise ValueError(f"name: {name!r} is not a cell name")


def check_ring_space(params):
    """Reject a guard ring space off the grid or under the kit's spacing rules."""
    if to_grid(params.ring_space, "ring_space") < RING_SPACE_MIN:
        raise ValueError(f"ring_space: {params.ring_space} um is under the {RING_SPACE_MIN / 1000} um "
                         "that rule M1.e asks beside the ring's Metal1")


def check_device(device):
    """Reject a device that is not a Mos."""
    if not isinstance(device, Mos):
        raise ValueError(f"device: {device!r} is not a Mos")


@dataclass(frozen=True)
class DiffPair:
    """Common-centroid differential pair: one string of A and B fingers a row."""

    name: str
    device: Mos
    rows: tuple
    dummies: int = 1
    ring_space: float = 1.0

    def __post_init__(self):
        check_name(self.name)
        check_device(self.device)
        if not isinstance(self.rows, tuple) or not self.rows or not all(isinstance(row, str) for row in self.rows):
            raise ValueError("rows: give a tuple of one or more strings of A and B")
        if len(self.rows) > ROWS_MAX:
            raise ValueError(f"rows: {len(self.rows)} rows are over the {ROWS_MAX} rows a cell holds")
        if len({len(row) for row in self.rows}) != 1:
            raise ValueError(f"rows: {self.rows} are not all of one length")

        # Row length with the dummies at both ends
        dummies = check_dummies(self, "finger")
        devices = len(self.rows[0]) + 2 * dummies
        if devices > ROW_DEVICES_MAX:
            raise ValueError(f"rows: {len(self.rows[0])} fingers and {2 * dummies} dummies make {devices} devices "
                             f"a row, over the {ROW_DEVICES_MAX} a row holds")

        # Letters and centroids
        for row in self.rows:
            if not row or set(row) - {"A", "B"}:
                raise ValueError(f"rows: {row!r} holds a letter other than A and B")
            if row.count("A") != row.count("B"):
                raise ValueError(f"rows: {row!r} has unequal A and B fingers")
        if centroid(self.rows, "A") != centroid(self.rows, "B"):
            raise ValueError(f"rows: {self.rows} puts A and B on different centroids")
        check_ring_space(self)

    @property
    def fingers(self):
        """Active fingers a group."""
        return sum(row.count("A") for row in self.rows)


def mirror_row(reference, output):
    """Return one row of R and O units, symmetric about its middle, so that both groups share a centroid."""
    if reference % 2 and output % 2:
        raise ValueError(f"reference_units: {reference} reference and {output} output units are both odd "
                         "and can't share a centroid in one row")
    half = (reference + output) // 2
    per_half = reference // 2
    places = {int((index + 0.5) * half / per_half) for index in range(per_half)} if per_half else set()
    left = "".join("R" if column in places else "O" for column in range(half))
    middle = ""
    if (reference + output) % 2:
        middle = "R" if reference % 2 else "O"
    return left + middle + left[::-1]


@dataclass(frozen=True)
class Mirror:
    """Interdigitated current mirror: reference and output units in one row on one centroid."""

    name: str
    device: Mos
    reference_units: int
    ratio: float
    dummies: int = 1
    ring_space: float = 1.0

    def __post_init__(self):
        check_name(self.name)
        check_device(self.device)
        check_counts(self, ("reference_units",))
        if not is_real(self.ratio):
            raise ValueError(f"ratio: {self.ratio!r} is not a number")
        try:
            ratio = float(self.ratio)
        except OverflowError:
            raise ValueError("ratio: the value is too large for a mirror ratio") from None
        if not math.isfinite(ratio):
            raise ValueError(f"ratio: {self.ratio} is not a finite number")
        dummies = check_dummies(self, "unit")

        # Room in the row for the reference units, one output unit at least, and the dummies
        room = ROW_DEVICES_MAX - 2 * dummies
        if self.reference_units >= room:
            raise ValueError(f"reference_units: {self.reference_units} reference units and {2 * dummies} dummies "
                             f"leave no room for an output unit in a row of {ROW_DEVICES_MAX} devices")

        # Whole output units that fit the row
        output = ratio * self.reference_units
        if ratio > 0 and output > room - self.reference_units:
            raise ValueError(f"ratio: 1 : {self.ratio} needs {output:g} output units beside "
                             f"{self.reference_units} reference units and {2 * dummies} dummies, over the "
                             f"{ROW_DEVICES_MAX} devices a row holds")
        if ratio <= 0 or abs(output - round(output)) > 1e-9:
            raise ValueError(f"ratio: 1 : {self.ratio} needs {output:g} output units beside "
                             f"{self.reference_units} reference units; the units can't realise it")
        mirror_row(self.reference_units, self.output_units)
        check_ring_space(self)

    @property
    def output_units(self):
        return round(self.ratio * self.reference_units)

    @property
    def row(self):
        """The unit pattern, R for reference and O for output, without dummies."""
        return mirror_row(self.reference_units, self.output_units)


GROUP_LETTERS = "ABCDEFGH"


def array_pattern(rows, columns, groups):
    """Return rows of group letters in which every group has the array's centre as its centroid.

    Each unit and its point reflection through the centre go to the same group. The first half of
    the units is dealt out in turn, with odd rows shifted by half the group count to spread the groups.
    """
    units = rows * columns
    half = units // 2
    for shift in (groups // 2, 0):
        letters = [" "] * units
        for index in range(half):
            row = index // columns
            group = (index + (row % 2) * shift) % groups
            letters[index] = letters[units - 1 - index] = GROUP_LETTERS[group]
        if units % 2:
            letters[half] = GROUP_LETTERS[0]
        counts = {letter: letters.count(letter) for letter in GROUP_LETTERS[:groups]}
        if len(set(counts.values())) == 1:
            return tuple("".join(letters[row * columns:(row + 1) * columns]) for row in range(rows))
    raise ValueError(f"groups: no pattern gives {groups} groups equal shares of {rows} x {columns} units")


@dataclass(frozen=True)
class MosArray:
    """Array of matched MOS units in groups on one centroid, with common gate and source."""

    name: str
    device: Mos
    rows: int
    columns: int
    groups: int
    ring_space: float = 1.0

    def __post_init__(self):
        check_name(self.name)
        check_device(self.device)
        check_counts(self, ("rows", "columns", "groups"))

        # Count the ring of dummy units, one unit on each side
        if self.rows + 2 > ROWS_MAX:
            raise ValueError(f"rows: {self.rows} rows and the dummy rows above and below make {self.rows + 2}, "
                             f"over the {ROWS_MAX} rows a cell holds")
        if self.columns + 2 > ROW_DEVICES_MAX:
            raise ValueError(f"columns: {self.columns} columns and the dummy units at both ends make "
                             f"{self.columns + 2} devices a row, over the {ROW_DEVICES_MAX} a row holds")

        # Groups on one centroid
        if self.groups > len(GROUP_LETTERS):
            raise ValueError(f"groups: {self.groups} is more than the {len(GROUP_LETTERS)} groups a cell can name")
        units = self.rows * self.columns
        if units % self.groups:
            raise ValueError(f"groups: {self.groups} groups can't share {units} units equally")
        share = units // self.groups
        if self.groups > 1 and share % 2:
            raise ValueError(f"groups: {self.groups} groups of {share} units can't share a centroid; "
                             "each group needs an even number of units")
        check_ring_space(self)

    @property
    def letters(self):
        return GROUP_LETTERS[:self.groups]

    @property
    def pattern(self):
        """Rows of group letters, without the dummy ring."""
        return array_pattern(self.rows, self.columns, self.groups)


RING_KINDS = ("p", "n")

# Least inside of a ring, in nm, with the rule behind each bound. The n ring's Metal1 is wider than
# 0.3 um, so rule M1.e asks 0.22 um across its inside, and rule Act.e asks 0.15 um2 inside its Activ.
# The p ring's pSD reaches 0.03 um (pSD.c1) into the inside, and rules pSD.b and pSD.l ask 0.31 um and
# 0.25 um2 of the pSD opening that is left.
RING_SIDE_MIN = {
    "n": (220, "that rule M1.e asks across the inside of an n ring's Metal1"),
    "p": (310 + 2 * PSD_OVER_ACTIV, "that a p ring needs inside, for the 0.31 um across its pSD opening that rule pSD.b asks"),
}
RING_AREA_MIN = {
    "n": (0, 150000, "inside the ring's Activ", "Act.e"),
    "p": (2 * PSD_OVER_ACTIV, 250000, "in the ring's pSD opening", "pSD.l"),
}

# Largest inside of a ring, in nm; a project bound, beyond any block of the project's dies
RING_INSIDE_MAX = 1000000


def check_ring_inside(params):
    """Reject a ring inside that the kit's rules can't hold, or one over the largest ring."""
    least, reason = RING_SIDE_MIN[params.kind]
    sides = {}
    for key in ("width", "height"):
        value = getattr(params, key)
        nm = sides[key] = to_grid(value, key)
        if nm < least:
            raise ValueError(f"{key}: {value} um is under the {least / 1000:g} um {reason}")
        if nm > RING_INSIDE_MAX:
            raise ValueError(f"{key}: {value} um is over the {RING_INSIDE_MAX / 1000:g} um inside that a ring may have")

    # Area inside the n ring's Activ, or in the p ring's pSD opening
    opening, area_min, where, rule = RING_AREA_MIN[params.kind]
    area = (sides["width"] - opening) * (sides["height"] - opening)
    if area < area_min:
        raise ValueError(f"width, height: {params.width} x {params.height} um leaves {area / 1e6:g} um2 {where},"
                         f" under the {area_min / 1e6:g} um2 of rule {rule}")


@dataclass(frozen=True)
class GuardRing:
    """Stand-alone guard ring: p+ substrate ring or n-well ring round an empty inner box of given size."""

    name: str
    kind: str
    width: float
    height: float

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.kind, str) or self.kind not in RING_KINDS:
            raise ValueError(f"kind: {self.kind!r} is not a ring kind (known: {', '.join(RING_KINDS)})")
        check_ring_inside(self)


# Units a side of a capacitor array, its ring of dummy units included, as the rows of a MOS cell.
# With 75 um units such an array is about 1.2 mm wide.
CAP_SIDE_UNITS_MAX = ROWS_MAX

# Side of a square cap_cmim unit, in nm: from the plan's 7 um unit up to the 75 um that MIM.g allows
CAP_UNIT_LIMITS = (7000, 75000)


def split_column_pattern(rows, columns):
    """Return rows of A and B, bottom row first, with each column split into a lower and an upper half.

    Odd columns (counted from 1) hold A above B, even columns B above A, so that every column holds
    both groups equally and the pattern is symmetric through its centre.
    """
    if rows % 2:
        raise ValueError(f"rows: an odd count ({rows}) can't split each column into a lower and an upper half of one group"
                         " each; the groups' centroid needs an even number of rows")
    if columns % 2:
        raise ValueError(f"columns: an odd count ({columns}) puts A in the lower half of one column more than B, so the"
                         " groups' centroids differ in height; the centroid needs an even number of columns")
    lower = "".join("B" if column % 2 == 0 else "A" for column in range(columns))
    upper = "".join("A" if column % 2 == 0 else "B" for column in range(columns))
    return tuple([lower] * (rows // 2) + [upper] * (rows // 2))


@dataclass(frozen=True)
class CapArray:
    """Array of square cap_cmim units in two groups on one centroid, inside a ring of dummy units."""

    name: str
    rows: int
    columns: int
    unit: float = 7.0

    def __post_init__(self):
        check_name(self.name)
        check_counts(self, ("rows", "columns"))
        for key in ("rows", "columns"):
            count = getattr(self, key)
            if count + 2 > CAP_SIDE_UNITS_MAX:
                raise ValueError(f"{key}: {count} {key} and the dummy units on both sides make {count + 2}, over the"
                                 f" {CAP_SIDE_UNITS_MAX} units a side that an array holds")
        low, high = CAP_UNIT_LIMITS
        if not low <= to_grid(self.unit, "unit") <= high:
            raise ValueError(f"unit: {self.unit} um is outside {low / 1000:g} to {high / 1000:g} um")
        split_column_pattern(self.rows, self.columns)

    @property
    def unit_nm(self):
        return to_grid(self.unit, "unit")

    @property
    def letters(self):
        return GROUP_LETTERS[:2]

    @property
    def pattern(self):
        """Rows of group letters, bottom row first, without the dummy ring."""
        return split_column_pattern(self.rows, self.columns)

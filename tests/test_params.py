"""Parameter checks"""

import math

import numpy as np
import pytest

from grismo.cell import new_cell
from grismo.cells import catalogue
from grismo.layout import devices, rules
from grismo.params import RING_SPACE_MIN, CapArray, DiffPair, GuardRing, Mirror, Mos, MosArray, centroid

DEVICE = Mos("sg13_hv_nmos", w=2.0, l=0.5)


# Lengths and coordinates

def test_off_grid_length_names_w():
    with pytest.raises(ValueError, match=r"^w: .*grid"):
        Mos("sg13_hv_nmos", w=2.003, l=0.5)


def test_off_grid_coordinate_names_coordinate():
    cell = new_cell("grid_check")
    with pytest.raises(ValueError, match=r"coordinate 5003 nm .*grid"):
        cell.rect(rules.METAL1, (0, 0, 5003, 1000))


def test_on_grid_coordinate_is_drawn():
    cell = new_cell("grid_check")
    cell.rect(rules.METAL1, (0, 0, 5005, 1000))
    assert cell.bbox() == (0, 0, 5005, 1000)


# Model limits

@pytest.mark.parametrize("model, w, l, name", [
    ("sg13_hv_nmos", 0.295, 0.5, "w"),
    ("sg13_hv_nmos", 0.3, 0.445, "l"),
    ("sg13_hv_pmos", 0.295, 0.4, "w"),
    ("sg13_hv_pmos", 0.3, 0.395, "l"),
])
def test_size_under_model_minimum_names_size(model, w, l, name):
    with pytest.raises(ValueError, match=rf"^{name}: .*minimum"):
        Mos(model, w=w, l=l)


@pytest.mark.parametrize("model, w, l", [
    ("sg13_hv_nmos", 0.3, 0.45),
    ("sg13_hv_pmos", 0.3, 0.4),
])
def test_size_at_model_minimum_is_accepted(model, w, l):
    device = Mos(model, w=w, l=l)
    assert (device.w_nm, device.l_nm) == (round(w * 1000), round(l * 1000))


def test_unknown_model_names_model():
    with pytest.raises(ValueError, match=r"^model: .*'nomos'"):
        Mos("nomos", w=2.0, l=0.5)


# Row patterns

@pytest.mark.parametrize("rows", [("ABBAA",), ("AAB",), ("ABBA", "AABA")], ids=["ABBAA", "AAB", "second_row"])
def test_unbalanced_row_names_rows(rows):
    with pytest.raises(ValueError, match=r"^rows: .*unequal"):
        DiffPair("pair", DEVICE, rows)


@pytest.mark.parametrize("rows", [("ABA",), ("ABBAB", "BAABA")], ids=["one_row", "two_rows"])
def test_odd_length_row_names_rows(rows):
    with pytest.raises(ValueError, match=r"^rows: "):
        DiffPair("pair", DEVICE, rows)


@pytest.mark.parametrize("rows", [("AABB",), ("BBAA",)], ids=["AABB", "BBAA"])
def test_split_centroids_name_rows(rows):
    with pytest.raises(ValueError, match=r"^rows: .*centroid"):
        DiffPair("pair", DEVICE, rows)


def test_unequal_row_lengths_name_rows():
    with pytest.raises(ValueError, match=r"^rows: .*one length"):
        DiffPair("pair", DEVICE, ("ABBA", "AB"))


@pytest.mark.parametrize("rows", [("ABBA",), ("ABBA", "BAAB"), ("AABB", "BBAA")], ids=["ABBA", "ABBA_BAAB", "AABB_BBAA"])
def test_common_centroid_rows_are_accepted(rows):
    pair = DiffPair("pair", DEVICE, rows)
    assert pair.fingers == sum(row.count("A") for row in rows)


# Dummies and ring space

def test_zero_dummies_names_dummies():
    with pytest.raises(ValueError, match=r"^dummies: 0"):
        DiffPair("pair", DEVICE, ("ABBA",), dummies=0)


def test_off_grid_ring_space_names_ring_space():
    with pytest.raises(ValueError, match=r"^ring_space: .*grid"):
        DiffPair("pair", DEVICE, ("ABBA",), ring_space=1.002)


def test_on_grid_ring_space_is_accepted():
    pair = DiffPair("pair", DEVICE, ("ABBA",), ring_space=1.005)
    assert pair.ring_space == 1.005


# Kit name

def test_unknown_kit_is_named(tmp_path):
    with pytest.raises(RuntimeError, match="nokit"):
        devices.export([devices.mos_request(DEVICE)], cache=tmp_path, kit="nokit")


def test_unknown_kit_is_named_for_cached_device(tmp_path):
    pcell, params = devices.mos_request(DEVICE)

    # Place an empty file under the device's cache name, so that the kit must be named even for a
    # device that looks cached
    (tmp_path / f"{devices.device_key(pcell, params)}.gds").write_bytes(b"")

    with pytest.raises(RuntimeError, match="nokit"):
        devices.export([(pcell, params)], cache=tmp_path, kit="nokit")


# Mirror ratios

MIRROR_DEVICE = Mos("sg13_hv_nmos", w=6.0, l=2.0)


@pytest.mark.parametrize("reference, ratio", [(1, 1.5), (2, 1.25), (2, 0), (2, -1)])
def test_unrealisable_ratio_names_ratio(reference, ratio):
    with pytest.raises(ValueError, match=r"^ratio: .*can't realise"):
        Mirror("mirror_check", MIRROR_DEVICE, reference_units=reference, ratio=ratio)


def test_realisable_fractional_ratio_is_accepted():
    mirror = Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=1.5)
    assert (mirror.output_units, mirror.row) == (3, "ORORO")


def test_odd_reference_and_output_names_reference_units():
    with pytest.raises(ValueError, match=r"^reference_units: .*centroid"):
        Mirror("mirror_check", MIRROR_DEVICE, reference_units=1, ratio=1)


def test_odd_reference_with_even_output_is_accepted():
    mirror = Mirror("mirror_check", MIRROR_DEVICE, reference_units=1, ratio=2)
    assert mirror.row == "ORO"
    assert centroid((mirror.row,), "R") == centroid((mirror.row,), "O")


@pytest.mark.parametrize("reference", [0, 2.0, "2", None])
def test_garbled_reference_units_is_rejected(reference):
    with pytest.raises(ValueError, match=r"^reference_units: "):
        Mirror("mirror_check", MIRROR_DEVICE, reference_units=reference, ratio=1)


@pytest.mark.parametrize("ratio", ["2", None, True])
def test_garbled_ratio_is_rejected(ratio):
    with pytest.raises(ValueError, match=r"^ratio: "):
        Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=ratio)


# Array groups

ARRAY_DEVICE = Mos("sg13_hv_pmos", w=4.0, l=1.0)


def test_unequal_group_shares_names_groups():
    with pytest.raises(ValueError, match=r"^groups: 3 groups can't share 8 units equally"):
        MosArray("array_check", ARRAY_DEVICE, rows=2, columns=4, groups=3)


def test_single_unit_groups_name_groups():
    with pytest.raises(ValueError, match=r"^groups: .*can't share a centroid"):
        MosArray("array_check", ARRAY_DEVICE, rows=2, columns=4, groups=8)


@pytest.mark.parametrize("rows, columns, groups", [(2, 4, 4), (4, 3, 2), (3, 4, 2), (3, 3, 1)])
def test_groups_of_even_shares_share_the_centroid(rows, columns, groups):
    array = MosArray("array_check", ARRAY_DEVICE, rows=rows, columns=columns, groups=groups)
    pattern = array.pattern
    print(f"params: {rows} x {columns}, {groups} groups: {' / '.join(pattern)}")
    centres = {centroid(pattern, letter) for letter in array.letters}
    shares = {"".join(pattern).count(letter) for letter in array.letters}
    assert len(centres) == 1 and len(shares) == 1


def test_pmos_under_minimum_length_names_l():
    with pytest.raises(ValueError, match=r"^l: .*minimum of 0.4 um"):
        MosArray("array_check", Mos("sg13_hv_pmos", w=4.0, l=0.395), rows=2, columns=4, groups=2)


def test_pmos_at_minimum_length_is_accepted():
    array = MosArray("array_check", Mos("sg13_hv_pmos", w=4.0, l=0.4), rows=2, columns=4, groups=2)
    assert array.device.l_nm == 400


@pytest.mark.parametrize("key, value", [("rows", 0), ("columns", "4"), ("groups", None)])
def test_garbled_array_size_is_rejected(key, value):
    sizes = {"rows": 2, "columns": 4, "groups": 2}
    sizes[key] = value
    with pytest.raises(ValueError, match=rf"^{key}: "):
        MosArray("array_check", ARRAY_DEVICE, **sizes)


# Refused inputs of every kind

def shown(value):
    """Return a repr short enough for a progress line."""
    text = repr(value)
    return text if len(text) <= 40 else f"{text[:10]}... ({len(text)} characters)"


def refused(name, build):
    """Build a parameter object that must fail, and check that its error names the parameter."""
    with pytest.raises(ValueError, match=rf"^{name}: ") as caught:
        build()
    message = str(caught.value)
    print(f"params: refused: {message[:160]}")
    return message


NOT_LENGTHS = ["2.0", "two", True, False, None, math.inf, -math.inf, math.nan, np.float64(math.nan), 1j, 10 ** 400]
LENGTH_IDS = ["str_number", "str_word", "true", "false", "none", "inf", "minus_inf", "nan", "numpy_nan", "complex",
              "huge_int"]


@pytest.mark.parametrize("value", NOT_LENGTHS, ids=LENGTH_IDS)
@pytest.mark.parametrize("key", ["w", "l"])
def test_device_size_that_is_not_a_length_names_size(key, value):
    print(f"params: Mos {key} = {shown(value)}")
    sizes = {"w": 2.0, "l": 0.5}
    sizes[key] = value
    refused(key, lambda: Mos("sg13_hv_nmos", **sizes))


def ring_space_cell(kind, value):
    """Return the parameter object of one kind of cell with the given ring space."""
    return {
        "pair": lambda: DiffPair("pair", DEVICE, ("ABBA",), ring_space=value),
        "mirror": lambda: Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=1, ring_space=value),
        "array": lambda: MosArray("array_check", ARRAY_DEVICE, rows=2, columns=4, groups=2, ring_space=value),
    }[kind]()


@pytest.mark.parametrize("value", NOT_LENGTHS, ids=LENGTH_IDS)
@pytest.mark.parametrize("kind", ["pair", "mirror", "array"])
def test_ring_space_that_is_not_a_length_names_ring_space(kind, value):
    print(f"params: {kind} ring_space = {shown(value)}")
    refused("ring_space", lambda: ring_space_cell(kind, value))


@pytest.mark.parametrize("value", [-1.0, 0, 0.215], ids=["negative", "zero", "one_step_under"])
@pytest.mark.parametrize("kind", ["pair", "mirror", "array"])
def test_ring_space_under_the_rule_names_ring_space(kind, value):
    print(f"params: {kind} ring_space = {value} um, under {RING_SPACE_MIN} nm")
    with pytest.raises(ValueError, match=r"^ring_space: .*M1\.e"):
        ring_space_cell(kind, value)


@pytest.mark.parametrize("kind", ["pair", "mirror", "array"])
def test_ring_space_at_the_rule_is_accepted(kind):
    params = ring_space_cell(kind, RING_SPACE_MIN / 1000)
    print(f"params: {kind} ring_space = {params.ring_space} um accepted")
    assert params.ring_space == 0.22


@pytest.mark.parametrize("value", NOT_LENGTHS, ids=LENGTH_IDS)
@pytest.mark.parametrize("key", ["width", "height"])
def test_ring_inside_that_is_not_a_length_names_side(key, value):
    print(f"params: GuardRing {key} = {shown(value)}")
    sides = {"width": 10.0, "height": 10.0}
    sides[key] = value
    refused(key, lambda: GuardRing("ring_check", "p", **sides))


@pytest.mark.parametrize("value", NOT_LENGTHS, ids=LENGTH_IDS)
def test_capacitor_unit_that_is_not_a_length_names_unit(value):
    print(f"params: CapArray unit = {shown(value)}")
    refused("unit", lambda: CapArray("capmim_check", 2, 2, unit=value))


def test_length_given_as_string_is_refused_not_read():
    print("params: Mos l = '2.0' beside l = 2.0")
    message = refused("l", lambda: Mos("sg13_hv_nmos", w=2.0, l="2.0"))
    assert message == "l: '2.0' is not a length in um"


@pytest.mark.parametrize("value", [1.5, "2", 2.0, True, None, np.float64(2.0)],
                         ids=["fraction", "str", "float", "true", "none", "numpy_float"])
@pytest.mark.parametrize("kind", ["pair", "mirror"])
def test_dummies_that_are_not_integers_name_dummies(kind, value):
    print(f"params: {kind} dummies = {shown(value)}")
    build = {
        "pair": lambda: DiffPair("pair", DEVICE, ("ABBA",), dummies=value),
        "mirror": lambda: Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=1, dummies=value),
    }[kind]
    refused("dummies", build)


@pytest.mark.parametrize("value", [None, "sg13_hv_nmos", ("sg13_hv_nmos", 2.0, 0.5)], ids=["none", "str", "tuple"])
@pytest.mark.parametrize("kind", ["pair", "mirror", "array"])
def test_device_that_is_not_a_mos_names_device(kind, value):
    print(f"params: {kind} device = {shown(value)}")
    build = {
        "pair": lambda: DiffPair("pair", value, ("ABBA",)),
        "mirror": lambda: Mirror("mirror_check", value, reference_units=2, ratio=1),
        "array": lambda: MosArray("array_check", value, rows=2, columns=4, groups=2),
    }[kind]
    refused("device", build)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.float64(math.inf), 10 ** 400],
                         ids=["nan", "inf", "minus_inf", "numpy_inf", "huge_int"])
def test_ratio_that_is_not_finite_names_ratio(value):
    print(f"params: Mirror ratio = {shown(value)}")
    refused("ratio", lambda: Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=value))


@pytest.mark.parametrize("value", [None, 5, b"pair", ["pair"], "pair_\u00b5", "pair\u00b2", "_", "pair-1"],
                         ids=["none", "int", "bytes", "list", "micro_sign", "superscript", "underscore", "dash"])
@pytest.mark.parametrize("kind", ["pair", "mirror", "array", "ring", "capacitor"])
def test_name_that_is_not_a_cell_name_names_name(kind, value):
    print(f"params: {kind} name = {shown(value)}")
    build = {
        "pair": lambda: DiffPair(value, DEVICE, ("ABBA",)),
        "mirror": lambda: Mirror(value, MIRROR_DEVICE, reference_units=2, ratio=1),
        "array": lambda: MosArray(value, ARRAY_DEVICE, rows=2, columns=4, groups=2),
        "ring": lambda: GuardRing(value, "p", 10.0, 10.0),
        "capacitor": lambda: CapArray(value, 2, 2),
    }[kind]
    refused("name", build)


@pytest.mark.parametrize("value", [None, 5, ["sg13_hv_nmos"], b"sg13_hv_nmos"], ids=["none", "int", "list", "bytes"])
def test_model_that_is_not_a_string_names_model(value):
    print(f"params: Mos model = {shown(value)}")
    refused("model", lambda: Mos(value, w=2.0, l=0.5))


@pytest.mark.parametrize("value", [None, ["p"], 1], ids=["none", "list", "int"])
def test_ring_kind_that_is_not_a_string_names_kind(value):
    print(f"params: GuardRing kind = {shown(value)}")
    refused("kind", lambda: GuardRing("ring_check", value, 10.0, 10.0))


@pytest.mark.parametrize("rows", [(1,), ("ABBA", None), ["ABBA"]], ids=["int_row", "none_row", "list"])
def test_rows_that_are_not_strings_name_rows(rows):
    print(f"params: DiffPair rows = {rows!r}")
    refused("rows", lambda: DiffPair("pair", DEVICE, rows))


@pytest.mark.parametrize("key, value", [("rows", 2.0), ("columns", "2"), ("rows", True), ("columns", None)])
def test_capacitor_count_that_is_not_an_integer_names_count(key, value):
    print(f"params: CapArray {key} = {shown(value)}")
    counts = {"rows": 2, "columns": 2}
    counts[key] = value
    refused(key, lambda: CapArray("capmim_check", **counts))


# Device size bounds

@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("key", ["w", "l"])
def test_size_over_model_maximum_names_size(model, key):
    print(f"params: {model} {key} = 10.005 um")
    sizes = {"w": 2.0, "l": 1.0}
    sizes[key] = 10.005
    message = refused(key, lambda: Mos(model, **sizes))
    assert "maximum of 10.0 um" in message


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_size_at_model_maximum_is_accepted(model):
    print(f"params: {model} 10 x 10 um")
    device = Mos(model, w=10.0, l=10.0)
    assert (device.w_nm, device.l_nm) == (10000, 10000)


# Unit count bounds

def test_pair_of_sixteen_rows_is_accepted():
    print("params: DiffPair of 16 rows ABBA")
    assert DiffPair("pair", DEVICE, ("ABBA",) * 16).fingers == 32


def test_pair_of_seventeen_rows_names_rows():
    print("params: DiffPair of 17 rows ABBA")
    assert "16 rows" in refused("rows", lambda: DiffPair("pair", DEVICE, ("ABBA",) * 17))


WIDEST_PAIR_ROWS = ("AB" * 31, "BA" * 31)


def test_pair_row_of_sixty_four_devices_is_accepted():
    print("params: DiffPair rows of 62 fingers and 2 dummies")
    assert DiffPair("pair", DEVICE, WIDEST_PAIR_ROWS, dummies=1).fingers == 62


@pytest.mark.parametrize("rows, dummies", [(WIDEST_PAIR_ROWS, 2), (("AB" * 32, "BA" * 32), 1)],
                         ids=["62_fingers_4_dummies", "64_fingers_2_dummies"])
def test_pair_row_over_sixty_four_devices_names_rows(rows, dummies):
    print(f"params: DiffPair rows of {len(rows[0])} fingers and {2 * dummies} dummies")
    assert "66 devices" in refused("rows", lambda: DiffPair("pair", DEVICE, rows, dummies=dummies))


@pytest.mark.parametrize("kind", ["pair", "mirror"])
def test_four_dummies_are_accepted_and_five_name_dummies(kind):
    build = {
        "pair": lambda dummies: DiffPair("pair", DEVICE, ("ABBA",), dummies=dummies),
        "mirror": lambda dummies: Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=1, dummies=dummies),
    }[kind]
    print(f"params: {kind} with 4 dummies")
    assert build(4).dummies == 4
    print(f"params: {kind} with 5 dummies")
    assert "over the 4" in refused("dummies", lambda: build(5))


def test_mirror_row_of_sixty_four_devices_is_accepted():
    print("params: Mirror of 2 reference, 60 output units and 2 dummies")
    mirror = Mirror("mirror_check", MIRROR_DEVICE, reference_units=2, ratio=30)
    assert len(mirror.row) + 2 * mirror.dummies == 64


@pytest.mark.parametrize("reference, ratio, dummies", [(2, 30.5, 1), (2, 30, 2), (32, 1, 1), (2, 1e9, 1),
                                                        (2, 1e308, 1)],
                         ids=["65_devices", "66_with_4_dummies", "66_of_32_reference", "ratio_1e9", "ratio_1e308"])
def test_mirror_row_over_sixty_four_devices_names_ratio(reference, ratio, dummies):
    print(f"params: Mirror of {reference} reference units at 1 : {ratio} with {2 * dummies} dummies")
    message = refused("ratio", lambda: Mirror("mirror_check", MIRROR_DEVICE, reference_units=reference, ratio=ratio,
                                              dummies=dummies))
    assert "over the 64" in message


@pytest.mark.parametrize("reference", [62, 10 ** 400], ids=["62", "huge"])
def test_reference_units_that_leave_no_output_unit_name_reference_units(reference):
    print(f"params: Mirror of {shown(reference)} reference units")
    message = refused("reference_units", lambda: Mirror("mirror_check", MIRROR_DEVICE, reference_units=reference,
                                                        ratio=1))
    assert "no room" in message


@pytest.mark.parametrize("rows, columns", [(14, 4), (2, 62)], ids=["14_rows", "62_columns"])
def test_array_at_its_bounds_is_accepted(rows, columns):
    print(f"params: MosArray of {rows} x {columns} units and the dummy ring")
    array = MosArray("array_check", ARRAY_DEVICE, rows=rows, columns=columns, groups=2)
    assert (len(array.pattern), len(array.pattern[0])) == (rows, columns)


@pytest.mark.parametrize("key, rows, columns", [("rows", 15, 4), ("columns", 2, 63), ("rows", np.int8(127), 4)],
                         ids=["15_rows", "63_columns", "int8_127_rows"])
def test_array_over_its_bounds_names_count(key, rows, columns):
    print(f"params: MosArray of {rows!r} x {columns!r} units and the dummy ring")
    message = refused(key, lambda: MosArray("array_check", ARRAY_DEVICE, rows=rows, columns=columns, groups=2))
    assert "16 rows" in message or "64 a row" in message


# Ring inside bounds, one grid step either side of each, in both orders of width and height

RING_SIZES_REFUSED = [
    ("n", 0.215, 2.0, "width", "M1.e"), ("n", 2.0, 0.215, "height", "M1.e"),
    ("n", 0.22, 0.68, "width, height", "Act.e"), ("n", 0.68, 0.22, "width, height", "Act.e"),
    ("n", 0.385, 0.385, "width, height", "Act.e"), ("n", 0.005, 0.005, "width", "M1.e"),
    ("p", 0.365, 2.0, "width", "pSD.b"), ("p", 2.0, 0.365, "height", "pSD.b"),
    ("p", 0.37, 0.865, "width, height", "pSD.l"), ("p", 0.865, 0.37, "width, height", "pSD.l"),
    ("p", 0.555, 0.555, "width, height", "pSD.l"), ("p", 0.5, 0.5, "width, height", "pSD.l"),
    ("p", 10.0, 0.3, "height", "pSD.b"), ("p", 0.3, 0.3, "width", "pSD.b"),
    ("p", 0.005, 0.055, "width", "pSD.b"), ("p", 0.055, 0.005, "width", "pSD.b"),
]
RING_SIZES_ACCEPTED = [("n", 0.22, 0.685), ("n", 0.685, 0.22), ("n", 0.39, 0.39),
                       ("p", 0.37, 0.87), ("p", 0.87, 0.37), ("p", 0.56, 0.56),
                       ("n", 1000.0, 1000.0), ("p", 1000.0, 1000.0)]


@pytest.mark.parametrize("kind, width, height, key, rule", RING_SIZES_REFUSED)
def test_ring_inside_under_the_rules_names_parameter_and_rule(kind, width, height, key, rule):
    print(f"params: {kind} ring inside {width} x {height} um, under rule {rule}")
    message = refused(key, lambda: GuardRing("ring_check", kind, width, height))
    assert f"rule {rule}" in message


@pytest.mark.parametrize("kind, width, height", RING_SIZES_ACCEPTED)
def test_ring_inside_at_the_bounds_is_accepted(kind, width, height):
    print(f"params: {kind} ring inside {width} x {height} um accepted")
    assert GuardRing("ring_check", kind, width, height).width == width


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("key", ["width", "height"])
def test_ring_inside_over_the_largest_names_parameter(kind, key):
    sides = {"width": 10.0, "height": 10.0}
    sides[key] = 1000.005
    print(f"params: {kind} ring {key} = 1000.005 um, over 1000 um")
    message = refused(key, lambda: GuardRing("ring_check", kind, **sides))
    assert "1000 um" in message

    print(f"params: {kind} ring {key} = 1e5 um")
    sides[key] = 1e5
    refused(key, lambda: GuardRing("ring_check", kind, **sides))


# Capacitor array bounds

@pytest.mark.parametrize("rows, columns, key", [(16, 2, "rows"), (2, 16, "columns"), (1000, 1000, "rows"),
                                                (np.int64(16), np.int64(2), "rows")],
                         ids=["16_rows", "16_columns", "1000_square", "int64_rows"])
def test_capacitor_array_over_its_bounds_names_count(rows, columns, key):
    print(f"params: CapArray of {rows!r} x {columns!r} units and the dummy ring")
    message = refused(key, lambda: CapArray("capmim_check", rows, columns))
    assert "16 units a side" in message


def test_capacitor_array_at_its_bounds_is_accepted():
    print("params: CapArray of 14 x 14 units, 16 a side with its dummy ring")
    assert len(CapArray("capmim_check", 14, 14).pattern) == 14


# Numpy numbers

def test_numpy_counts_are_accepted_and_stored_as_int():
    print("params: DiffPair dummies np.int64(2)")
    pair = DiffPair("pair", DEVICE, ("ABBA",), dummies=np.int64(2))
    assert type(pair.dummies) is int and pair == DiffPair("pair", DEVICE, ("ABBA",), dummies=2)

    print("params: Mirror reference_units np.int32(2), ratio np.float64(1.5), dummies np.uint8(1)")
    mirror = Mirror("mirror_check", MIRROR_DEVICE, reference_units=np.int32(2), ratio=np.float64(1.5),
                    dummies=np.uint8(1))
    assert type(mirror.reference_units) is int and type(mirror.dummies) is int
    assert (mirror.output_units, mirror.row) == (3, "ORORO")

    print("params: MosArray rows np.int16(4), columns np.uint64(4), groups np.int8(4)")
    array = MosArray("array_check", ARRAY_DEVICE, rows=np.int16(4), columns=np.uint64(4), groups=np.int8(4))
    assert array == MosArray("array_check", ARRAY_DEVICE, rows=4, columns=4, groups=4)
    assert array.pattern == ("ABCD", "CDAB", "BADC", "DCBA")

    print("params: CapArray rows and columns np.int64(4)")
    caps = CapArray("capmim_check", np.int64(4), np.int64(4))
    assert caps.pattern == CapArray("capmim_check", 4, 4).pattern


def test_numpy_lengths_are_accepted():
    print("params: Mos w np.float64(2.0), l np.float32(0.5); GuardRing np.int64(10) x np.float64(20.0)")
    device = Mos("sg13_hv_nmos", w=np.float64(2.0), l=np.float32(0.5))
    assert (device.w_nm, device.l_nm) == (2000, 500)
    ring = GuardRing("ring_check", "p", np.int64(10), np.float64(20.0))
    assert ring == GuardRing("ring_check", "p", 10.0, 20.0)


# Catalogue

CATALOGUE_PARAMS = {
    "diffpair_n_s": DiffPair("diffpair_n_s", Mos("sg13_hv_nmos", 2.0, 0.5), ("ABBA",)),
    "diffpair_n_m": DiffPair("diffpair_n_m", Mos("sg13_hv_nmos", 2.0, 0.5), ("ABBA", "BAAB")),
    "diffpair_n_l": DiffPair("diffpair_n_l", Mos("sg13_hv_nmos", 2.0, 0.5), ("ABBAABBA", "BAABBAAB")),
    "mirror_n_s": Mirror("mirror_n_s", Mos("sg13_hv_nmos", 6.0, 2.0), 2, 1),
    "mirror_n_m": Mirror("mirror_n_m", Mos("sg13_hv_nmos", 6.0, 2.0), 2, 2),
    "mirror_n_l": Mirror("mirror_n_l", Mos("sg13_hv_nmos", 6.0, 2.0), 2, 4),
    "mosarray_p_s": MosArray("mosarray_p_s", Mos("sg13_hv_pmos", 4.0, 1.0), 2, 4, 2),
    "mosarray_p_m": MosArray("mosarray_p_m", Mos("sg13_hv_pmos", 4.0, 1.0), 4, 4, 4),
    "mosarray_p_l": MosArray("mosarray_p_l", Mos("sg13_hv_pmos", 4.0, 1.0), 4, 8, 4),
    **{f"ring_{kind}_{size}": GuardRing(f"ring_{kind}_{size}", kind, inner, inner)
       for kind in ("p", "n") for size, inner in (("s", 10.0), ("m", 20.0), ("l", 40.0))},
    "capmim_s": CapArray("capmim_s", 2, 2, 7.0),
    "capmim_m": CapArray("capmim_m", 4, 4, 7.0),
    "capmim_l": CapArray("capmim_l", 6, 6, 7.0),
}


def test_catalogue_keeps_its_parameters():
    entries = catalogue()
    assert sorted(entries) == sorted(CATALOGUE_PARAMS)
    for name, entry in entries.items():
        print(f"params: catalogue {name}: {entry.params}")
        assert entry.params == CATALOGUE_PARAMS[name]


def test_catalogue_builds(built):
    for name, (cell, params, _, path) in built.items():
        x0, y0, x1, y1 = cell.bbox()
        print(f"params: catalogue {name} built, {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um")
        assert params == CATALOGUE_PARAMS[name] and path.stat().st_size > 0 and x1 > x0 and y1 > y0

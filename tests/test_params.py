"""Parameter checks"""

import pytest

from grismo.cell import new_cell
from grismo.layout import devices, rules
from grismo.params import DiffPair, Mirror, Mos, MosArray, centroid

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

    # Place an empty file under the device's cache name. The export only looks for the file, so it
    # takes the device as cached and starts no KLayout.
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

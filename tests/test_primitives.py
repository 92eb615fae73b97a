# ============================================================================
# test_primitives.py    Parameter checks of the kit and the pair
# ============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from camp import diffpair, guardring, kit
from camp.component import Component

GOOD = {"device": "nmos", "w": 1.0, "l": 0.5, "fingers": 2, "units": 4}


def build(path, style, **changes):
    """Build and write a pair the way a cell script does."""
    params = {**GOOD, **changes}
    layout = kit.new_layout()
    pair = getattr(diffpair, style)(layout, "pair", **params)
    pair.label_ports()
    pair.write(path)


# ----------------------------------------------------------------------------
# Bad sizes and counts
# ----------------------------------------------------------------------------

BAD = [
    ("w", 1.002, "grid"),
    ("l", 0.5025, "grid"),
    ("w", 0.255, "10 nm"),
    ("w", 0.10, "0.15 um to 100.0 um"),
    ("l", 0.10, "0.13 um to 10.0 um"),
    ("fingers", 3, "1 to 2"),
    ("fingers", 0, "1 to 2"),
    ("units", 0, "2 to 32"),
    ("units", -2, "2 to 32"),
    ("units", 2.0, "whole number"),
    ("device", "nfet", "nmos, pmos"),
]


@pytest.mark.parametrize("style", ["interdigitated", "centroid"])
@pytest.mark.parametrize("name, value, legal", BAD)
def test_bad_parameter_raises_and_writes_nothing(tmp_path, style, name, value, legal):
    path = tmp_path / "pair.gds"
    if style == "centroid":
        legal = legal.replace("2 to 32", "4 to 32")     # the ABBA over BAAB pattern needs 4 at least
    with pytest.raises(ValueError) as error:
        build(path, style, **{name: value})
    text = str(error.value)
    assert text.startswith(f"{name} = "), text
    assert str(value) in text and legal in text, text
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("units", [3, 5])
def test_odd_units_refused_by_interdigitated_row(tmp_path, units):
    with pytest.raises(ValueError, match=rf"units = {units}: .*even"):
        build(tmp_path / "pair.gds", "interdigitated", units=units)


@pytest.mark.parametrize("units", [2, 6, 3])
def test_centroid_needs_multiple_of_four(tmp_path, units):
    with pytest.raises(ValueError, match=rf"units = {units}: "):
        build(tmp_path / "pair.gds", "centroid", units=units)


# The rule is a multiple of 4, and the first message says so: an odd count is
# not told to be even only to be refused again at 6.
@pytest.mark.parametrize("units, nearest", [(5, "4 or 8"), (6, "4 or 8"), (7, "4 or 8"), (10, "8 or 12"),
                                            (31, "28 or 32")])
def test_centroid_message_gives_multiple_of_four_first(tmp_path, units, nearest):
    with pytest.raises(ValueError) as raised:
        build(tmp_path / "pair.gds", "centroid", units=units)
    message = str(raised.value)
    assert message == (f"units = {units}: the ABBA over BAAB pattern needs a multiple of 4 from 4 to 32, "
                       f"nearest {nearest}")
    assert "even" not in message


@pytest.mark.parametrize("units", [2, 3, 33])
def test_centroid_range_is_four_to_32(tmp_path, units):
    with pytest.raises(ValueError, match=rf"units = {units}: legal range is 4 to 32"):
        build(tmp_path / "pair.gds", "centroid", units=units)


@pytest.mark.parametrize("args, nearest", [
    (("l", 0.132, 0.13, 10.0), "nearest legal values 0.13 um below and 0.135 um above"),
    (("l", 0.5001, 0.13, 10.0), "nearest legal values 0.5 um below and 0.505 um above"),
    (("l", 0.127, 0.13, 10.0), "nearest legal value 0.13 um above"),
    (("l", 10.002, 0.13, 10.0), "nearest legal value 10 um below"),
    (("x", 3.0021), "nearest legal values 3 um below and 3.005 um above"),
    (("x", -0.001), "nearest legal values -0.005 um below and 0 um above"),
])
def test_off_grid_names_nearest_legal_values(args, nearest):
    with pytest.raises(ValueError) as raised:
        kit.on_grid(*args)
    assert f"{args[0]} = {args[1]} um: off the grid, {nearest}; legal range " in str(raised.value)


def test_finger_width_names_nearest_multiples_of_10_nm():
    with pytest.raises(ValueError, match="nearest legal values 0.25 um below and 0.26 um above"):
        kit.finger_width("w", 0.255)


def test_finger_width_edges():
    assert kit.finger_width("w", 0.29) == 0.29
    assert kit.finger_width("w", 0.305) == 0.305
    with pytest.raises(ValueError, match="10 nm"):
        kit.finger_width("w", 0.295)


def test_grid_edges():
    assert kit.on_grid("w", 1.005) == 1.005
    with pytest.raises(ValueError, match="w = 1.0049 um"):
        kit.on_grid("w", 1.0049)


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, inner, match", [
    ("ntap", 0.995, (0, 0, 5, 5), r"width = 0.995 um: .*1.0 um to 10.0 um"),
    ("ptap", 0.775, (0, 0, 5, 5), r"width = 0.775 um: .*0.78 um to 10.0 um"),
    ("ptap", None, (0, 0, 5.002, 5), r"inner box = 5.002 um"),
    ("ptap", None, (0, 0, 0, 5), r"inner box = .*positive"),
    ("ring", None, (0, 0, 5, 5), r"kind = 'ring': legal kinds are ptap, ntap"),
])
def test_guard_ring_parameters(kind, width, inner, match):
    component = Component(kit.new_layout(), "ring")
    with pytest.raises(ValueError, match=match):
        guardring.ring(component, kind, db.DBox(*inner), width)


@pytest.mark.parametrize("kind, rows", [("ptap", 2), ("ptap", 3), ("ptap", 4), ("ptap", 5),
                                        ("ntap", 3), ("ntap", 4), ("ntap", 5)])
def test_guard_ring_contact_rows(kind, rows):
    component = Component(kit.new_layout(), "ring")
    inner = db.DBox(0, 0, 6, 6)
    guardring.ring(component, kind, inner, rows=rows)
    layout = component.layout
    levels = set()
    shapes = component.cell.begin_shapes_rec(kit.layer(layout, "cont"))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        if box.top > inner.top:
            levels.add(round(box.bottom, 3))
        shapes.next()
    assert len(levels) == rows


@pytest.mark.parametrize("kind, rows, width, match", [
    ("ptap", 1, None, "rows = 1: legal range is 2 to 20"),
    ("ntap", 2, None, "rows = 2: legal range is 3 to 20"),
    ("ptap", 21, None, "rows = 21: legal range is 2 to 20"),
    ("ptap", 3, 1.0, "rows = 3: give either width or rows"),
])
def test_guard_ring_rows_refused(kind, rows, width, match):
    component = Component(kit.new_layout(), "ring")
    with pytest.raises(ValueError, match=match):
        guardring.ring(component, kind, db.DBox(0, 0, 6, 6), width=width, rows=rows)


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_unknown_kit_name():
    with pytest.raises(ValueError, match="kit = 'nokit': legal kits are 'ihp-sg13g2'"):
        kit.new_layout("nokit")


def test_unknown_pcell():
    with pytest.raises(ValueError, match="device = 'nokit_nmos'"):
        kit.pcell(kit.new_layout(), "nokit_nmos")


def _load_in_fresh_python(environment):
    code = "from camp import kit; kit.load()"
    return subprocess.run([sys.executable, "-c", code], env=environment, capture_output=True, text=True)


def test_missing_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = _load_in_fresh_python(environment)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_pdk_root_without_the_kit(tmp_path):
    result = _load_in_fresh_python({**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "ihp-sg13g2" in result.stderr and "is missing" in result.stderr


# ----------------------------------------------------------------------------
# Good builds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("style", ["interdigitated", "centroid"])
def test_good_pair_has_its_ports(tmp_path, style):
    path = tmp_path / "pair.gds"
    build(path, style)
    assert path.stat().st_size > 0
    layout = db.Layout()
    layout.read(str(path))
    texts = set()
    for top in layout.top_cells():
        for index in layout.layer_indexes():
            for shape in top.each_shape(index):
                if shape.is_text():
                    texts.add(shape.text.string)
    assert {"da", "db", "ga", "gb", "s", "vss"} <= texts

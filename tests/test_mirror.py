# ============================================================================
# test_mirror.py    Mirror and trim array parameters and builds
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from camp import kit, mirror

ROOT = Path(__file__).parents[1]
GOOD = {"device": "nmos", "w": 1.0, "l": 2.0, "reference": 1, "ratios": (3,), "cascode": True,
        "cascode_w": 2.0, "cascode_l": 0.5, "trim_bits": 3}


def build(path, **changes):
    layout = kit.new_layout()
    cell = mirror.mirror(layout, "mirror", **{**GOOD, **changes})
    cell.label_ports()
    cell.write(path)
    return cell


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    found = set()
    for top in layout.top_cells():
        for index in layout.layer_indexes():
            for shape in top.each_shape(index):
                if shape.is_text():
                    found.add(shape.text.string)
    return found


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------

BAD = [
    ({"trim_bits": 2}, "trim_bits = 2: ", "exactly 3 bits"),
    ({"trim_bits": 4}, "trim_bits = 4: ", "exactly 3 bits"),
    ({"trim_bits": 0}, "trim_bits = 0: ", "exactly 3 bits"),
    ({"trim_bits": True}, "trim_bits = True: ", "exactly 3 bits"),
    ({"ratios": (2.5,)}, "ratios = 2.5: ", "whole number of units"),
    ({"reference": 2, "ratios": (1.25,)}, "ratios = 1.25: ", "2.5 units"),
    ({"ratios": (0,)}, "ratios = 0: ", "whole number of units"),
    ({"ratios": ("4",)}, "ratios = '4': ", "positive number"),
    ({"ratios": (40, 30), "trim_bits": None}, "ratios = (40, 30): ", "2 to 64"),
    ({"cascode_w": None}, "cascode_w = None: ", "headroom"),
    ({"cascode_l": None}, "cascode_l = None: ", "headroom"),
    ({"cascode_l": 0.502}, "cascode_l = 0.502 um: ", "grid"),
    ({"switch_w": 0.255}, "switch_w = 0.255 um: ", "10 nm"),
    ({"reference": 17}, "reference = 17: ", "0 to 16"),
    ({"reference": 0, "ratios": (1,), "trim_bits": None}, "ratios = (1,): ", "2 to 64"),
    ({"fingers": 9}, "fingers = 9: ", "1 to 8"),
    ({"device": "nokit_nmos"}, "device = 'nokit_nmos': ", "nmos, pmos"),
    ({"pattern": "RAAAA122444"}, "pattern = 'RAAAA122444': ", "R x1, A x3, 1 x1, 2 x2, 4 x4"),
    ({"pattern": "RAAA122444"}, "pattern = 'RAAA122444': ", "exactly"),
]


@pytest.mark.parametrize("changes, starts, legal", BAD)
def test_bad_parameter_raises_and_writes_nothing(tmp_path, changes, starts, legal):
    path = tmp_path / "mirror.gds"
    with pytest.raises(ValueError) as error:
        build(path, **changes)
    text = str(error.value)
    assert text.startswith(starts), text
    assert legal in text, text
    assert list(tmp_path.iterdir()) == []


def test_ratio_of_whole_units_is_taken(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=2, ratios=(1.5,))
    assert [(leg.label, leg.units) for leg in cell.info["legs"]] == [("R", 2), ("A", 3), ("1", 1), ("2", 2), ("4", 4)]


def test_trim_joins_the_first_of_two_output_legs(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=4, ratios=(0.75, 0.25), cascode=False)
    legs = {leg.label: (leg.units, leg.top, leg.gate) for leg in cell.info["legs"]}
    assert legs == {"R": (4, "iref", "vdd"), "A": (3, "out1", "vdd"), "B": (1, "out2", "vdd"),
                    "1": (1, "out1", "b0"), "2": (2, "out1", "b1"), "4": (4, "out1", "b2")}
    assert {"out1", "out2", "iref", "b0", "b1", "b2", "vdd", "vss"} <= set(cell.ports)


def test_without_reference_ratios_count_units(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=0, ratios=(3,), fingers=5)
    legs = {leg.label: (leg.units, leg.top) for leg in cell.info["legs"]}
    assert legs == {"A": (3, "out"), "1": (1, "out"), "2": (2, "out"), "4": (4, "out")}
    assert "iref" in cell.ports and "R" not in cell.info["pattern"]


def test_cascode_size_is_not_needed_without_cascode(tmp_path):
    cell = build(tmp_path / "mirror.gds", cascode=False, cascode_w=None, cascode_l=None)
    assert cell.info["rows"] == ["switch", "mirror"]


# ----------------------------------------------------------------------------
# Legs, rows and pattern
# ----------------------------------------------------------------------------

def test_trim_legs_and_switch_gates(tmp_path):
    cell = build(tmp_path / "mirror.gds")
    legs = {leg.label: (leg.units, leg.top, leg.gate) for leg in cell.info["legs"]}
    assert legs == {"R": (1, "iref", "vdd"), "A": (3, "out", "vdd"), "1": (1, "out", "b0"),
                    "2": (2, "out", "b1"), "4": (4, "out", "b2")}
    assert cell.info["rows"] == ["switch", "mirror", "cascode"]


def test_pmos_switches_are_on_at_vss(tmp_path):
    cell = build(tmp_path / "mirror.gds", device="pmos")
    gates = {leg.label: leg.gate for leg in cell.info["legs"]}
    assert gates["R"] == gates["A"] == "vss"
    assert "vdd" in cell.ports and cell.ports["vdd"].layer == "metal1"


@pytest.mark.parametrize("reference, ratios, pattern", [
    (1, (4,), "AARAA"),
    (2, (1,), "RAAR"),
    (1, (3,), "4A24AR142A4"),
])
def test_default_pattern(tmp_path, reference, ratios, pattern):
    trim = 3 if pattern.count("4") else None
    cell = build(tmp_path / "mirror.gds", reference=reference, ratios=ratios, trim_bits=trim)
    assert cell.info["pattern"] == pattern


def test_even_legs_share_the_centroid(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=2, ratios=(2,), trim_bits=None)
    centroids = cell.info["centroids"]
    assert centroids["R"] == pytest.approx(centroids["A"], abs=1e-6)


def test_given_pattern_is_kept(tmp_path):
    cell = build(tmp_path / "mirror.gds", trim_bits=None, ratios=(4,), pattern="ARAAA")
    assert cell.info["pattern"] == "ARAAA"


# ----------------------------------------------------------------------------
# Stacked rows
# ----------------------------------------------------------------------------

ROWS = [("bias", 0.3, 4.0, "7", {"7": ("vcas7", "vcas7", "vss")}),
        ("bias", 0.55, 4.0, "1", {"1": ("vcn", "vcn", "tail")})]


def test_stack_ports_every_net(tmp_path):
    layout = kit.new_layout()
    cell = mirror.stack(layout, "bias", "nmos", ROWS)
    assert set(cell.ports) == {"vcas7", "vcn", "tail", "vss"}
    assert cell.ports["vss"].layer == "metal1"
    assert cell.info["rows"] == ["bias", "bias"]
    assert "vcn" in cell.info["risers"] and "vcas7" in cell.info["risers"]


@pytest.mark.parametrize("rows, starts, legal", [
    ([], "rows = []: ", "at least one row"),
    ([("bias", 0.3, 4.0, "7D", ROWS[0][4])], "rows[0].pattern = '7D': ", "dummies"),
    ([("bias", 0.3, 4.0, "78", ROWS[0][4])], "rows[0].pattern = '78': ", "labels of its nets"),
    ([("bias", 0.255, 4.0, "7", ROWS[0][4])], "rows[0].w = 0.255 um: ", "10 nm"),
    ([("bias", 0.3, 4.0, "7")], "rows[0] = ", "(kind, w, l, pattern, nets)"),
])
def test_stack_bad_rows_raise(rows, starts, legal):
    layout = kit.new_layout()
    with pytest.raises(ValueError) as error:
        mirror.stack(layout, "bias", "nmos", rows)
    assert str(error.value).startswith(starts), str(error.value)
    assert legal in str(error.value), str(error.value)


# ----------------------------------------------------------------------------
# Test cells, built by their own scripts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, labels", [
    ("mirror_trim", {"iref", "out", "vcas", "b0", "b1", "b2", "vdd", "vss"}),
    ("mirror_cascode", {"iref", "out", "vcas", "vss"}),
    ("mirror_load_p", {"iref", "out", "vdd"}),
])
def test_cell_script_labels_its_pins(tmp_path, cell, labels):
    path = tmp_path / f"{cell}.gds"
    result = subprocess.run([sys.executable, str(ROOT / "cells" / f"{cell}.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert texts(path) == labels
    schematic = (ROOT / "cells" / f"{cell}.spice").read_text()
    pins = next(line.split()[2:] for line in schematic.splitlines() if line.startswith(".subckt"))
    assert set(pins) == labels

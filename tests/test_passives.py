# ============================================================================
# test_passives.py    cap_cmim array and rppd segment parameters
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from camp import capacitor, kit, resistor

ROOT = Path(__file__).parents[1]


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for top in layout.top_cells():
        for index in layout.layer_indexes():
            for shape in top.each_shape(index):
                if shape.is_text():
                    found[shape.text.string] = layout.get_info(index).layer
    return found


def count_cells(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return sum(1 for inst in top.each_inst() if layout.cell(inst.cell_index).basic_name() == name)


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------

CAP_GOOD = {"unit": 6.0, "rows": 4, "columns": 4}

CAP_BAD = [
    ({"unit": 6.002}, "unit = 6.002 um: ", "grid"),
    ({"unit": 4.995}, "unit = 4.995 um: ", "5.0 um to 75.0 um"),
    ({"unit": 75.005}, "unit = 75.005 um: ", "5.0 um to 75.0 um"),
    ({"rows": 0}, "rows = 0: ", "1 to 16"),
    ({"columns": 17}, "columns = 17: ", "1 to 16"),
    ({"active": 1}, "active = 1: ", "2 to 16"),
    ({"active": 17}, "active = 17: ", "2 to 16"),
    ({"rows": 3, "columns": 3, "active": 5}, "active = 5: ", "two neighbouring units"),
]


@pytest.mark.parametrize("changes, starts, legal", CAP_BAD)
def test_cap_bad_parameter(changes, starts, legal):
    with pytest.raises(ValueError) as error:
        capacitor.cmim_array(kit.new_layout(), "cap", **{**CAP_GOOD, **changes})
    assert str(error.value).startswith(starts), str(error.value)
    assert legal in str(error.value), str(error.value)


PAIR_GOOD = {"unit": 6.2, "rows": 4, "columns": 4}

PAIR_BAD = [
    ({"unit": 6.202}, "unit = 6.202 um: ", "grid"),
    ({"unit": 6.195}, "unit = 6.195 um: ", "6.2 um to 75.0 um"),
    ({"unit": 75.005}, "unit = 75.005 um: ", "6.2 um to 75.0 um"),
    ({"unit": "6.2"}, "unit = '6.2': ", "number"),
    ({"rows": 1}, "rows = 1: ", "2 to 16"),
    ({"rows": 17}, "rows = 17: ", "2 to 16"),
    ({"columns": 1}, "columns = 1: ", "2 to 16"),
    ({"columns": 17}, "columns = 17: ", "2 to 16"),
    ({"rows": 4.0}, "rows = 4.0: ", "whole number"),
    ({"pattern": ["AAAA"] * 4}, "pattern = ", "holds one capacitor"),
    ({"pattern": ["ABCA", "BCAB", "CABC", "ABCA"]}, "pattern = ", "legal letters are A and B"),
    ({"pattern": ["AABB", "AABB", "AABB", "AABB"]}, "pattern = ", "centroid of A lies (-1.000, +0.000) sites"),
    ({"pattern": ["ABAB", "BABA", "ABAB"]}, "pattern = ", "4 rows of 4 letters"),
    ({"pattern": ["ABAB", "BABA", "ABAB", "BAB"]}, "pattern = ", "4 rows of 4 letters"),
    ({"pattern": "ABABBABAABABBABA"}, "pattern = ", "list of row strings"),
    # checkerboards with an odd side have no common centroid
    ({"rows": 3}, "pattern = ", "centroid of A lies"),
    ({"columns": 5}, "pattern = ", "centroid of A lies"),
]


@pytest.mark.parametrize("changes, starts, legal", PAIR_BAD)
def test_pair_bad_parameter(changes, starts, legal):
    with pytest.raises(ValueError) as error:
        capacitor.cmim_pair(kit.new_layout(), "pair", **{**PAIR_GOOD, **changes})
    assert str(error.value).startswith(starts), str(error.value)
    assert legal in str(error.value), str(error.value)


def test_pair_smallest_unit_follows_the_topmetal2_rules():
    # two 2 um tracks 2 um apart in every row, and a spine 2 um clear of the pads
    assert capacitor.SMALLEST_PAIR_UNIT == 2 * (capacitor.TOP_STRAP + capacitor.TOP_SPACE) - capacitor.GAP == 6.2


@pytest.mark.parametrize("rows, columns, pattern", [
    (4, 4, None),
    (2, 2, None),
    (2, 6, None),
    (4, 4, ["ABBA", "BAAB", "BAAB", "ABBA"]),
    (2, 4, ["AABB", "BBAA"]),
])
def test_pair_units_and_centroid(rows, columns, pattern):
    pair = capacitor.cmim_pair(kit.new_layout(), "pair", unit=6.2, rows=rows, columns=columns, pattern=pattern)
    units = pair.info["units"]
    assert len(units["A"]) == len(units["B"]) == rows * columns // 2
    assert len(pair.info["dummies"]) == 2 * (rows + columns) + 4
    for places in units.values():
        assert sum(i for i, _ in places) / len(places) == (columns + 1) / 2
        assert sum(j for _, j in places) / len(places) == (rows + 1) / 2
    assert list(pair.ports) == ["top_a", "bottom_a", "top_b", "bottom_b", "vss"]


RES_GOOD = {"w": 1.0, "l": 6.5, "segments": 4}

RES_BAD = [
    ({"w": 0.495}, "w = 0.495 um: ", "0.5 um to 20.0 um"),
    ({"w": 1.002}, "w = 1.002 um: ", "grid"),
    ({"l": 0.495}, "l = 0.495 um: ", "0.5 um to 200.0 um"),
    ({"segments": 0}, "segments = 0: ", "1 to 32"),
    ({"segments": 2.0}, "segments = 2.0: ", "whole number"),
]


@pytest.mark.parametrize("changes, starts, legal", RES_BAD)
def test_res_bad_parameter(changes, starts, legal):
    with pytest.raises(ValueError) as error:
        resistor.rppd_segment(kit.new_layout(), "res", **{**RES_GOOD, **changes})
    assert str(error.value).startswith(starts), str(error.value)
    assert legal in str(error.value), str(error.value)


# ----------------------------------------------------------------------------
# Active units and ends
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns, active, places", [
    (2, 2, None, [(1, 1), (1, 2), (2, 1), (2, 2)]),
    (3, 4, 2, [(2, 2), (3, 2)]),
    (4, 4, 4, [(2, 2), (2, 3), (3, 2), (3, 3)]),
])
def test_active_units_nearest_the_centre(rows, columns, active, places):
    cell = capacitor.cmim_array(kit.new_layout(), "cap", unit=5.0, rows=rows, columns=columns, active=active)
    assert cell.info["active"] == places


@pytest.mark.parametrize("rows, columns, active", [(3, 4, 2), (4, 4, 4), (5, 5, 9), (4, 6, 8)])
def test_every_site_holds_a_unit(tmp_path, rows, columns, active):
    path = tmp_path / "cap.gds"
    cell = capacitor.cmim_array(kit.new_layout(), "cap", unit=5.0, rows=rows, columns=columns, active=active)
    cell.label_ports()
    cell.write(path)
    sites = (rows + 2) * (columns + 2)
    assert count_cells(path, "cmim") == sites
    assert len(cell.info["dummies"]) == sites - active
    assert not set(cell.info["dummies"]) & set(cell.info["active"])
    result = subprocess.run([sys.executable, "-m", "camp.rules", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{sites} cmim sites checked" in result.stdout


@pytest.mark.parametrize("rows, columns, active", [(3, 4, 2), (4, 4, 4), (5, 5, 9), (4, 6, 8), (6, 6, 16)])
def test_active_units_share_the_grid_centre(rows, columns, active):
    cell = capacitor.cmim_array(kit.new_layout(), "cap", unit=5.0, rows=rows, columns=columns, active=active)
    places = cell.info["active"]
    centre = (sum(i for i, _ in places) / active, sum(j for _, j in places) / active)
    assert centre == pytest.approx(((columns + 1) / 2, (rows + 1) / 2))


def test_enclosed_dummy_is_refused():
    ring = capacitor._ring(3, 3)
    with pytest.raises(ValueError, match=r"active = 8: the dummies at \[\(2, 2\)\] are enclosed"):
        capacitor._reach_ring(ring | {(2, 2)}, ring, "active", 8)
    capacitor._reach_ring(ring | {(1, 2), (2, 2)}, ring, "active", 7)


@pytest.mark.parametrize("segments, end", [(1, "top"), (2, "bottom"), (3, "top"), (4, "bottom")])
def test_chain_ends_on_the_right_pad(segments, end):
    cell = resistor.rppd_segment(kit.new_layout(), "res", w=1.0, l=6.5, segments=segments)
    a, b = cell.ports["a"].box, cell.ports["b"].box
    assert a.bottom < 0
    assert (b.bottom > 6.5) is (end == "top")
    assert b.left == pytest.approx(a.left + (segments - 1) * cell.info["pitch"])


# ----------------------------------------------------------------------------
# Test cells, built by their own scripts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, labels, device, devices", [
    ("cmim_array_cc", {"top": 134, "bottom": 50, "vss": 134}, "cmim", 36),
    ("cmim_array_small", {"top": 134, "bottom": 50, "vss": 134}, "cmim", 16),
    ("rppd_segment_rz", {"a": 8, "b": 8, "vss": 8}, "rppd", 6),
    ("rppd_segment_small", {"a": 8, "b": 8, "vss": 8}, "rppd", 5),
])
def test_cell_script_labels_its_pins(tmp_path, cell, labels, device, devices):
    path = tmp_path / f"{cell}.gds"
    result = subprocess.run([sys.executable, str(ROOT / "cells" / f"{cell}.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert texts(path) == labels
    assert count_cells(path, device) == devices
    schematic = (ROOT / "cells" / f"{cell}.spice").read_text()
    pins = next(line.split()[2:] for line in schematic.splitlines() if line.startswith(".subckt"))
    assert set(pins) == set(labels)

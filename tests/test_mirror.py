# ============================================================================
# test_mirror.py    Mirror and trim array parameters and builds
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from camp import guardring, kit, mirror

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
    ({"trim_bits": 0}, "trim_bits = 0: ", "1 to 6 bits"),
    ({"trim_bits": 7}, "trim_bits = 7: ", "1 to 6 bits"),
    ({"trim_bits": -1}, "trim_bits = -1: ", "1 to 6 bits"),
    ({"trim_bits": 2.5}, "trim_bits = 2.5: ", "1 to 6 bits"),
    ({"trim_bits": "3"}, "trim_bits = '3': ", "1 to 6 bits"),
    ({"trim_bits": True}, "trim_bits = True: ", "1 to 6 bits"),
    ({"reference": 2, "ratios": (49,), "trim_bits": 6, "cascode": False, "switch_w": 0.295},
     "switch_w = 0.295 um: ", "10 nm"),
    ({"reference": 2, "ratios": (49,), "trim_bits": 6, "cascode": False, "w": 2.002}, "w = 2.002 um: ", "grid"),
    ({"reference": 4, "ratios": (49,), "trim_bits": 6, "cascode": False}, "ratios = (49,): ", "2 to 192"),
    ({"rows": 0}, "rows = 0: ", "1 to 8"),
    ({"rows": 9}, "rows = 9: ", "1 to 8"),
    ({"rows": 2.0}, "rows = 2.0: ", "1 to 8"),
    ({"rows": 2, "pattern": "RAAA122444"}, "pattern = 'RAAA122444': ", "2 in all"),
    ({"rows": 2, "pattern": ("RA1A", "AA22444")}, "pattern = 'RA1AAA22444': ", "exactly"),
    ({"ratios": (2.5,)}, "ratios = 2.5: ", "whole number of units"),
    ({"reference": 2, "ratios": (1.25,)}, "ratios = 1.25: ", "2.5 units"),
    ({"ratios": (0,)}, "ratios = 0: ", "whole number of units"),
    ({"ratios": ("4",)}, "ratios = '4': ", "positive number"),
    ({"ratios": (100, 93), "trim_bits": None}, "ratios = (100, 93): ", "2 to 192"),
    ({"cascode_w": None}, "cascode_w = None: ", "headroom"),
    ({"cascode_l": None}, "cascode_l = None: ", "headroom"),
    ({"cascode_l": 0.502}, "cascode_l = 0.502 um: ", "grid"),
    ({"switch_w": 0.255}, "switch_w = 0.255 um: ", "10 nm"),
    ({"reference": 17}, "reference = 17: ", "0 to 16"),
    ({"reference": 0, "ratios": (1,), "trim_bits": None}, "ratios = (1,): ", "2 to 192"),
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
    assert cell.info["centroid_offsets"] == {"R": (0.0, 0.0), "A": (0.0, 0.0)}


def test_asymmetric_counts_build_and_report_offsets(tmp_path, capsys):
    cell = build(tmp_path / "mirror.gds", reference=1, ratios=(3,), trim_bits=None, cascode=False, report=True)
    assert cell.info["pattern"] == "ARAA"
    pitch = cell.info["centroids"]["A"][0] - cell.info["centroids"]["R"][0]
    offsets = cell.info["centroid_offsets"]
    assert offsets["R"] == (0.0, 0.0)
    assert offsets["A"][0] == pytest.approx(pitch, abs=1e-4) and pitch > 1.0
    printed = capsys.readouterr().out
    assert "reference leg" in printed
    assert f"A     3 units  dx {pitch:+8.3f} um" in printed


def test_offsets_without_reference_are_from_the_centre(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=0, ratios=(4,), trim_bits=None, cascode=False)
    assert cell.info["centroid_offsets"] == {"A": (0.0, 0.0)}


def test_report_is_quiet_unless_asked(tmp_path, capsys):
    build(tmp_path / "mirror.gds", reference=1, ratios=(3,), trim_bits=None, cascode=False)
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Trim widths and folded rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [1, 2, 3, 4, 5, 6])
def test_every_trim_width_builds(tmp_path, bits):
    cell = build(tmp_path / "mirror.gds", reference=2, ratios=(4,), cascode=False, trim_bits=bits)
    trim = [(leg.units, leg.gate) for leg in cell.info["legs"] if leg.gate.startswith("b")]
    assert trim == [(2 ** bit, f"b{bit}") for bit in range(bits)]
    assert {f"b{bit}" for bit in range(bits)} <= set(cell.ports)
    assert f"b{bits}" not in cell.ports


def test_folded_rows_hold_every_unit(tmp_path):
    cell = build(tmp_path / "mirror.gds", device="pmos", reference=2, ratios=(49,), cascode=False,
                 trim_bits=6, rows=4)
    patterns = cell.info["pattern"]
    assert len(patterns) == 4
    counts = {leg.label: leg.units for leg in cell.info["legs"]}
    assert {label: "".join(patterns).count(label) for label in counts} == counts
    assert cell.info["rows"] == ["switch", "mirror"] * 4
    # rows 0 and 3 (1 and 2) hold the same units, but for the 1-unit leg in a middle row
    assert sorted(patterns[0]) == sorted(patterns[3])
    assert sorted(patterns[1].replace("1", "")) == sorted(patterns[2].replace("1", ""))
    assert "".join(patterns[1:3]).count("1") == 1


def test_folded_even_legs_share_the_centroid(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=4, ratios=(2,), cascode=False, trim_bits=None, rows=2)
    dx, dy = cell.info["centroid_offsets"]["A"]
    assert dx == pytest.approx(0, abs=1e-6) and dy == pytest.approx(0, abs=1e-6)


def test_symmetric_rows_centre_every_even_leg(tmp_path):
    # the OTA's sink: base leg of 3 units and trim legs of 1, 2 and 4 units in two rows
    cell = build(tmp_path / "mirror.gds", reference=0, ratios=(3,), cascode=True, cascode_w=1.24, cascode_l=0.5,
                 trim_bits=3, rows=2, pattern="symmetric")
    patterns = cell.info["pattern"]
    assert [len(text) for text in patterns] == [5, 5]
    offsets = cell.info["centroid_offsets"]
    for label in ("2", "4"):
        assert offsets[label] == pytest.approx((0.0, 0.0), abs=1e-6), label
    row = cell.info["rows"].count("mirror")
    pitch = abs(offsets["1"][1]) * 2
    # odd legs stand in x on the centre line and half a row pitch or less from it in y
    for label in ("A", "1"):
        assert offsets[label][0] == pytest.approx(0.0, abs=1e-6), label
        assert abs(offsets[label][1]) <= pitch / 2 + 1e-6, label
    assert row == 2 and abs(offsets["A"][1]) == pytest.approx(pitch / 6, abs=1e-3)


def test_symmetric_rows_refuse_uneven_rows(tmp_path):
    with pytest.raises(ValueError, match="pattern = 'symmetric'"):
        build(tmp_path / "mirror.gds", reference=0, ratios=(2,), cascode=False, trim_bits=3, rows=2, pattern="symmetric")


def test_given_row_patterns_are_kept(tmp_path):
    cell = build(tmp_path / "mirror.gds", reference=2, ratios=(1,), cascode=False, trim_bits=None, rows=2,
                 pattern=("RA", "AR"))
    assert cell.info["pattern"] == ["RA", "AR"]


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
    ("mirror_trim6", {"iref", "out", "b0", "b1", "b2", "b3", "b4", "b5", "vdd", "vss"}),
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


# ----------------------------------------------------------------------------
# Tap bars
# ----------------------------------------------------------------------------

def test_tap_bars_stand_between_groups(tmp_path):
    cell = build(tmp_path / "mirror.gds", device="pmos", reference=2, ratios=(8,), cascode=False, trim_bits=None,
                 rows=3)
    bars = cell.info["bars"]
    assert len(bars) == 2
    assert all(cell.info["ring"]["inner"].contains(bar.p1) and cell.info["ring"]["inner"].contains(bar.p2)
               for bar in bars)
    assert bars[0].top < bars[1].bottom
    # iref tracks stand below, between and above the bars, none on them
    levels = [box.center().y for box in cell.info["tracks"]["iref"]]
    edges = [float("-inf"), bars[0].bottom, bars[0].top, bars[1].bottom, bars[1].top, float("inf")]
    assert [sum(low < y < high for y in levels) > 0 for low, high in zip(edges, edges[1:])] == [True, False] * 2 + [True]


def test_one_group_has_no_bar(tmp_path):
    cell = build(tmp_path / "mirror.gds")
    assert "bars" not in cell.info


@pytest.mark.parametrize("kind, y, starts", [("ptap", 2.0, "kind = 'ptap': "), ("ntap", -5.0, "y = -5.0 um: ")])
def test_bar_refuses_a_wrong_kind_or_place(kind, y, starts):
    layout = kit.new_layout()
    cell = mirror.mirror(layout, "mirror", "pmos", w=1.0, l=1.0, reference=1, ratios=(1,))
    with pytest.raises(ValueError) as error:
        guardring.bar(cell, kind, y)
    assert str(error.value).startswith(starts), str(error.value)

# ============================================================================
# test_rules.py    Guard ring check on drawn and built layouts
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from camp import rules
from camp.kit import KIT, LAYERS

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rules_layouts as cases  # noqa: E402

CELLS = Path(__file__).parents[1] / "cells"
SCRIPTS = sorted(CELLS.glob("*.py"))
X, Y = cases.CENTRE


def run(capsys, *paths):
    code = rules.main([str(path) for path in paths])
    return code, capsys.readouterr().out.strip().splitlines()


def places(result):
    return [(violation.kind, violation.x, violation.y) for violation in result.violations]


# ----------------------------------------------------------------------------
# Ring closure
# ----------------------------------------------------------------------------

def test_closed_ptap_ring_passes(tmp_path, capsys):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert result.passed, result.violations
    assert result.gates == {"nmos": 1, "pmos": 0}
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell rules, 0 violations, 1 gate checked (1 nmos, 0 pmos)"]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_without_a_side_fails(tmp_path, capsys, side):
    path = cases.write(tmp_path / f"no_{side}.gds", cases.ring("ptap", missing=side), cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("nmos", X, Y)]
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == "guard_ring: nmos gate at (5.000, 4.000) um is in no closed ptap ring"
    assert lines[-1].startswith("rules FAIL: ")
    assert ", 1 violation, " in lines[-1]


# A 5 nm gap in the right side opens the ring; the same pieces one grid step
# longer abut and close it. The gap is cut in the Activ or in the pSD over it.
@pytest.mark.parametrize("layer", ["activ", "psd"])
@pytest.mark.parametrize("gap, passes", [(0.005, False), (0.0, True)])
def test_gap_of_one_grid_step(tmp_path, layer, gap, passes):
    ring = cases.ring("ptap", gap=gap, gap_layer=layer)
    path = cases.write(tmp_path / f"gap_{layer}.gds", ring, cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert result.passed is passes, result.violations
    assert places(result) == ([] if passes else [("nmos", X, Y)])


def test_ring_joined_at_a_corner_point_is_open(tmp_path):
    path = cases.write(tmp_path / "kiss.gds", cases.ring("ptap", kiss=True), cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("nmos", X, Y)]


def test_poly_across_ring_opens_it(tmp_path):
    # GatPoly over the left side makes a gate of its own there and cuts the tap under it.
    poly = [("gatpoly", (-1.5, 3.75, 0.5, 4.25))]
    path = cases.write(tmp_path / "poly_across.gds", cases.ring("ptap"), poly, cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("nmos", -0.5, 4.0), ("nmos", X, Y)]


# A 5 nm pSD strip that crosses the ntap ring's right side (x 10 to 11) cuts
# it; the same strip one grid step short of the outer edge leaves it closed.
@pytest.mark.parametrize("right, passes", [(11.2, False), (10.995, True)])
def test_psd_across_ntap_ring(tmp_path, right, passes):
    strip = [("psd", (9.8, 4.0, right, 4.005))]
    path = cases.write(tmp_path / "psd_across.gds", cases.ring("ntap"), strip, cases.transistor("pmos", X, Y))
    assert places(rules.check(path)) == ([] if passes else [("pmos", X, Y)])


# ----------------------------------------------------------------------------
# Ring type
# ----------------------------------------------------------------------------

def test_nmos_in_ntap_ring_fails(tmp_path, capsys):
    # NWell covers only the ring's band, so the transistor stays outside NWell.
    path = cases.write(tmp_path / "nmos_ntap.gds", cases.ring("ntap", well="band"), cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert result.gates == {"nmos": 1, "pmos": 0}
    assert places(result) == [("nmos", X, Y)]
    assert run(capsys, path)[1][0] == "guard_ring: nmos gate at (5.000, 4.000) um is in no closed ptap ring"


def test_pmos_in_ptap_ring_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "pmos_ptap.gds", cases.ring("ptap"), cases.transistor("pmos", X, Y, well=True))
    result = rules.check(path)
    assert result.gates == {"nmos": 0, "pmos": 1}
    assert places(result) == [("pmos", X, Y)]
    assert run(capsys, path)[1][0] == "guard_ring: pmos gate at (5.000, 4.000) um is in no closed ntap ring"


def test_pmos_in_ntap_ring_passes(tmp_path):
    path = cases.write(tmp_path / "pmos_ntap.gds", cases.ring("ntap"), cases.transistor("pmos", X, Y))
    result = rules.check(path)
    assert result.passed, result.violations
    assert result.gates == {"nmos": 0, "pmos": 1}


def test_ntap_ring_with_a_gap_fails(tmp_path):
    path = cases.write(tmp_path / "pmos_gap.gds", cases.ring("ntap", gap=0.005), cases.transistor("pmos", X, Y))
    assert places(rules.check(path)) == [("pmos", X, Y)]


# ----------------------------------------------------------------------------
# Transistors across the ring
# ----------------------------------------------------------------------------

def test_gate_through_ring_fails(tmp_path):
    # The gate runs through the bottom side: the ring is cut under its GatPoly
    # and the gate is in no hole.
    path = cases.write(tmp_path / "through.gds", cases.ring("ptap"), cases.straddling_gate())
    result = rules.check(path)
    assert places(result) == [("nmos", 5.0, -0.5)]


def test_finger_outside_ring_fails(tmp_path):
    # The ring stays closed around the inner finger, so only the outer one is reported.
    shapes, inside, outside = cases.straddling_fingers()
    path = cases.write(tmp_path / "fingers.gds", cases.ring("ptap"), shapes)
    result = rules.check(path)
    assert result.gates == {"nmos": 2, "pmos": 0}
    assert places(result) == [("nmos", *outside)]
    assert inside[0] < cases.INNER[2] < outside[0]


# ----------------------------------------------------------------------------
# Reported positions
# ----------------------------------------------------------------------------

FREE = [(-6.0, 2.5), (17.25, 11.75)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_violations_in_either_order(tmp_path, capsys, order):
    loose = [cases.transistor("nmos", *FREE[index]) for index in order]
    path = cases.write(tmp_path / "two.gds", loose[0], cases.ring("ptap"), cases.transistor("nmos", X, Y), loose[1])
    result = rules.check(path)
    assert result.gates == {"nmos": 3, "pmos": 0}
    assert places(result) == [("nmos", -6.0, 2.5), ("nmos", 17.25, 11.75)]
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[:2] == ["guard_ring: nmos gate at (-6.000, 2.500) um is in no closed ptap ring",
                         "guard_ring: nmos gate at (17.250, 11.750) um is in no closed ptap ring"]
    assert lines[2] == f"rules FAIL: {path}, cell rules, 2 violations, 3 gates checked (3 nmos, 0 pmos)"


def test_position_by_hand(tmp_path, capsys):
    # Activ x 21.40 to 23.05, y 3.10 to 5.30; GatPoly x 21.95 to 22.45, y 2.90 to 5.50.
    # The gate is their overlap, x 21.95 to 22.45 and y 3.10 to 5.30, so its
    # centre is ((21.95 + 22.45) / 2, (3.10 + 5.30) / 2) = (22.20, 4.20).
    shapes = [("activ", (21.4, 3.1, 23.05, 5.3)), ("gatpoly", (21.95, 2.9, 22.45, 5.5))]
    path = cases.write(tmp_path / "hand.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y), shapes)
    result = rules.check(path)
    assert len(result.violations) == 1
    assert result.violations[0].x == pytest.approx(22.2, abs=1e-9)
    assert result.violations[0].y == pytest.approx(4.2, abs=1e-9)
    assert run(capsys, path)[1][0] == "guard_ring: nmos gate at (22.200, 4.200) um is in no closed ptap ring"


# ----------------------------------------------------------------------------
# Layouts with nothing to ring
# ----------------------------------------------------------------------------

def test_no_transistor_passes(tmp_path, capsys):
    path = cases.write(tmp_path / "ring_only.gds", cases.ring("ptap"))
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell rules, 0 violations, 0 gates checked (0 nmos, 0 pmos), no transistors"]


def test_transistor_without_taps_fails(tmp_path, capsys):
    # Activ and GatPoly only: no pSD and no NWell in the file at all.
    path = cases.write(tmp_path / "bare.gds", cases.transistor("nmos", X, Y))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == "guard_ring: nmos gate at (5.000, 4.000) um is in no closed ptap ring"


def test_poly_outside_activ_is_no_transistor(tmp_path):
    shapes = [("gatpoly", (0.0, 0.0, 0.5, 6.0)), ("psd", (-0.2, -0.2, 0.7, 6.2))]
    result = rules.check(cases.write(tmp_path / "poly.gds", shapes))
    assert result.passed
    assert result.gates == {"nmos": 0, "pmos": 0}


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, tap", [("nmos", "ptap"), ("pmos", "ntap")])
def test_real_row_in_own_ring_passes(tmp_path, device, tap):
    result = rules.check(cases.real_row(tmp_path / f"{device}.gds", device, tap))
    assert result.passed, result.violations
    assert result.gates[device] == 4


@pytest.mark.parametrize("device, tap", [("nmos", None), ("pmos", None), ("pmos", "ptap")])
def test_real_row_without_own_ring_fails(tmp_path, device, tap):
    result = rules.check(cases.real_row(tmp_path / f"{device}_{tap}.gds", device, tap))
    assert result.gates[device] == 4
    assert len(result.violations) == 4
    assert {violation.kind for violation in result.violations} == {device}


def test_real_passives_hold_no_transistor(tmp_path):
    result = rules.check(cases.real_passives(tmp_path / "passives.gds"))
    assert result.passed
    assert result.gates == {"nmos": 0, "pmos": 0}


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert lines == [f"rules FAIL: {tmp_path / 'absent.gds'}: no such GDS file"]


def test_garbled_gds(tmp_path, capsys):
    code, lines = run(capsys, cases.garbled(tmp_path / "garbled.gds"))
    assert code == 2
    assert "cannot be read" in lines[-1]


def test_no_top_cell(tmp_path, capsys):
    code, lines = run(capsys, cases.empty(tmp_path / "none.gds", cell=False))
    assert code == 2
    assert "0 top cells" in lines[-1]


def test_two_top_cells(tmp_path, capsys):
    ringed = [cases.ring("ptap"), cases.transistor("nmos", X, Y)]
    path = cases.write(tmp_path / "two.gds", *ringed, cells={"copy": ringed})
    code, lines = run(capsys, path)
    assert code == 2
    assert "2 top cells (copy, rules)" in lines[-1]


def test_empty_top_cell(tmp_path, capsys):
    code, lines = run(capsys, cases.empty(tmp_path / "empty.gds"))
    assert code == 2
    assert "holds no shapes" in lines[-1]


def test_undefined_cell(tmp_path, capsys):
    path = cases.with_ghost(tmp_path / "ghost.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    code, lines = run(capsys, path)
    assert code == 2
    assert "places library_device, which the file does not define" in lines[-1]


def test_every_file_is_reported(tmp_path, capsys):
    clean = cases.write(tmp_path / "clean.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    loose = cases.write(tmp_path / "loose.gds", cases.transistor("nmos", X, Y))
    assert run(capsys, clean, clean)[0] == 0
    code, lines = run(capsys, clean, loose)
    assert code == 1
    assert lines[0].startswith("rules PASS: ")
    assert lines[-1].startswith("rules FAIL: ")
    code, lines = run(capsys, tmp_path / "absent.gds", loose, clean)
    assert code == 2
    assert len([line for line in lines if line.startswith("rules ")]) == 3


# ----------------------------------------------------------------------------
# Kit layer map
# ----------------------------------------------------------------------------

def test_layer_map_matches_camp():
    assert rules.layer_map() == {name: LAYERS[name] for name in rules.NEEDED}


def _fake_kit(tmp_path, edit):
    real = Path(os.environ["PDK_ROOT"]) / KIT / rules.LAYER_MAP
    fake = tmp_path / "pdk" / KIT / rules.LAYER_MAP
    fake.parent.mkdir(parents=True)
    fake.write_text(edit(real.read_text()))
    return tmp_path / "pdk"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("psd_drw = get_polygons(14, 0)", ""), "layer psd_drw cannot be read"),
    (lambda text: text.replace("nwell_drw = get_polygons(31, 0)", "nwell_drw = get_polygons(21, 0)"),
     "layer nwell_drw is 21/0 in the kit but 31/0 in camp.kit.LAYERS"),
])
def test_layer_map_fault(tmp_path, capsys, monkeypatch, edit, message):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, edit)))
    code, lines = run(capsys, path)
    assert code == 2
    assert message in lines[-1]


def test_layer_map_absent(tmp_path, capsys, monkeypatch):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert run(capsys, path)[0] == 2
    monkeypatch.delenv("PDK_ROOT")
    code, lines = run(capsys, path)
    assert code == 2
    assert "PDK_ROOT is not set" in lines[-1]


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Each cell, built on first use by its own script in cells/."""
    folder = tmp_path_factory.mktemp("cells")
    paths = {}

    def build(script):
        if script.stem not in paths:
            path = folder / f"{script.stem}.gds"
            done = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
            assert done.returncode == 0, done.stderr
            paths[script.stem] = path
        return paths[script.stem]

    return build


def test_cells_exist():
    assert SCRIPTS, f"{CELLS}: no cell scripts"


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_built_cell_passes(built, script):
    result = rules.check(built(script))
    assert result.passed, [str(violation) for violation in result.violations]
    assert result.cell == script.stem


def test_command_line(built):
    paths = [built(script) for script in SCRIPTS]
    done = subprocess.run([sys.executable, "-m", "camp.rules", *map(str, paths)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.strip().splitlines()
    assert len(lines) == len(paths)
    assert all(line.startswith("rules PASS: ") for line in lines)
